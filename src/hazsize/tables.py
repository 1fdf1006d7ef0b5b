"""gm/ID tables of the kit's 5 V devices: the ngspice sweep, its output and the check against a direct point."""

import math
from dataclasses import dataclass
from pathlib import Path

from hazsize import corners, gmid, ngspice
from hazsize.engine import EngineError
from hazsize.kit import LENGTHS_UM, NFET, PFET
from hazsize.netlist import mos

# devices and the sign of their terminal voltages
DEVICES = {"nfet_g5v0d10v5": (NFET, 1), "pfet_g5v0d10v5": (PFET, -1)}
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
WIDTH_UM = 10.0
VGS_STEP = 0.025
VGS_POINTS = 145
VDS = (0.2, 0.4, 0.8, 1.65, 3.3)

# instance parameters saved at every point, in the order of the output columns
SAVED = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cgso", "cgdo", "capbd", "vth", "vdsat", "isub")

# The kit's pfet carries an impact-ionization current from drain to body that grows fast with VDS when hot,
# and BSIM4's gds leaves it out. Each VDS is swept again this much higher, and the slope of that current is
# added to gds (at ss and 125 C it is twice the channel's gds of a 10/2 um pfet at 1.8 V).
VDS_STEP = 0.01

# a table point against a direct operating point, at tt and 27 C, L = 2 um, VGS = 1.5 V and VDS = 1.65 V,
# on a device of the record's unit width in the same width bin of the kit's models as the table's 10 um
CHECK_BOUND = 0.02
CHECKED = ("id", "gm", "gds", "cgg")
CHECK_POINT = {"process": "tt", "temp": 27, "l_um": 2.0, "vgs": 1.5, "vds": 1.65}
CHECK_WIDTH_UM = {"nfet_g5v0d10v5": 7.5, "pfet_g5v0d10v5": 12.5}

# a lookup by gm/id between the VDS points 0.8 and 1.65 V, where gds carries the interpolation's error
BETWEEN_POINT = {"gm_id": 10.0, "vds": 1.0}
BETWEEN_GDS_BOUND = 0.10


class TablesError(EngineError):
    pass


def table_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C"


def _model(device):
    if device not in DEVICES:
        raise TablesError(f"{device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device]


def _corner(process, temp):
    return corners.Corner(name=f"{process}_{temp:g}C".replace("-", "m"), process=process, temp=temp)


def _vector(model, index, parameter):
    return f"@m.xl{index}.m{model}[{parameter}]"


def deck(device, process, temp, lengths=LENGTHS_UM, vds=VDS, pdk_root=None):
    """One instance of W = 10 um per length, with source and body at ground, swept in VGS at each VDS."""
    model, sign = _model(device)
    lines = [f"* gm/ID sweep of {device} at {process}, {temp:g} C", *corners.header(_corner(process, temp), pdk_root)]
    lines += ["Vg g 0 0", f"Vd d 0 {sign * vds[0]:g}"]
    lines += [mos(f"L{index}", "d", "g", "0", "0", model, WIDTH_UM, length) for index, length in enumerate(lengths)]

    vectors = " ".join(_vector(model, index, parameter) for index in range(len(lengths)) for parameter in SAVED)
    substrate = " ".join(_vector(model, index, "isub") for index in range(len(lengths)))
    stop = sign * VGS_STEP * (VGS_POINTS - 1)
    lines += [".control", f"save v(g) {vectors}"]
    for step, value in enumerate(vds):
        lines += [
            f"alter Vd dc={sign * value:g}",
            f"dc Vg 0 {stop:g} {sign * VGS_STEP:g}",
            f"wrdata vds{step}.txt {vectors}",
            f"let points{step} = length(v(g))",
            f"print points{step}",
            f"alter Vd dc={sign * (value + VDS_STEP):g}",
            f"dc Vg 0 {stop:g} {sign * VGS_STEP:g}",
            f"wrdata vds{step}_up.txt {substrate}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _columns(line, where, count):
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        raise TablesError(f"{where}: a field is not a number") from None
    if len(values) != count:
        raise TablesError(f"{where}: {len(values)} fields where {count} belong")
    if not all(map(math.isfinite, values)):
        raise TablesError(f"{where}: a field is not finite")
    return values


def _lines(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TablesError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) != VGS_POINTS:
        raise TablesError(f"{path}: {len(lines)} points where {VGS_POINTS} belong")
    return lines


def rows(device, folder, lengths=LENGTHS_UM, vds=VDS):
    """Table rows from the sweep's output files, with every voltage as a magnitude.
    Points without a positive current or gm (the device off) are left out and counted."""
    _, sign = _model(device)
    folder = Path(folder)
    width = WIDTH_UM * 1e-6
    count = 2 * len(SAVED) * len(lengths)
    found = []
    dropped = 0
    for step, drain in enumerate(vds):
        path = folder / f"vds{step}.txt"
        lines = _lines(path)
        up_path = folder / f"vds{step}_up.txt"
        up_lines = _lines(up_path)
        for number, (line, up_line) in enumerate(zip(lines, up_lines), 1):
            where = f"{path}:{number}"
            values = _columns(line, where, count)
            up_values = _columns(up_line, f"{up_path}:{number}", 2 * len(lengths))
            gate = (number - 1) * VGS_STEP
            for swept, stride, place in ((values, count, where), (up_values, 2 * len(lengths), f"{up_path}:{number}")):
                if any(abs(swept[column] - sign * gate) > 1e-9 for column in range(0, stride, 2)):
                    raise TablesError(f"{place}: the swept VGS is not {sign * gate:g} V")
            for index, length in enumerate(lengths):
                point = dict(zip(SAVED, values[2 * len(SAVED) * index + 1::2]))
                substrate_slope = (up_values[2 * index + 1] - point["isub"]) / VDS_STEP
                current = abs(point["id"])
                if current <= 0 or point["gm"] <= 0:
                    dropped += 1
                    continue
                found.append({
                    "l": length * 1e-6,
                    "vds": drain,
                    "vgs": gate,
                    "id_w": current / width,
                    "gm_id": point["gm"] / current,
                    "gds_id": point["gds"] / current,
                    "gsub_id": substrate_slope / current,
                    # intrinsic capacitances plus the overlaps, and the drain junction
                    "cgg_w": (point["cgg"] + point["cgso"] + point["cgdo"]) / width,
                    "cgd_w": (point["cgdo"] - point["cgd"]) / width,
                    "cdd_w": (point["cdd"] + point["cgdo"] + point["capbd"]) / width,
                    "vth": abs(point["vth"]),
                    "vdsat": abs(point["vdsat"]),
                })
    return found, dropped


def write(path, found, info):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by hazsize tables from the kit's sky130.lib.spice; do not edit."]
    lines += [f"# {key} = {value}" for key, value in info.items()]
    lines.append(",".join(gmid.COLUMNS))
    lines += [",".join(f"{row[column]:.9g}" for column in gmid.COLUMNS) for row in found]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(out, batch, devices=tuple(DEVICES), processes=PROCESSES, temps=TEMPS, workers=None, pdk_root=None):
    """Sweeps every device at every process and temperature, one ngspice run each, and writes a table of each."""
    runs = {
        table_name(device, process, temp): (device, process, temp)
        for device in devices
        for process in processes
        for temp in temps
    }
    expect = tuple(f"points{step}" for step in range(len(VDS)))
    jobs = [ngspice.Run(name, deck(*key, pdk_root=pdk_root), expect) for name, key in runs.items()]
    results = ngspice.run_all(jobs, batch, workers)

    written = []
    for name, (device, process, temp) in runs.items():
        for figure, value in results[name].items():
            if value != VGS_POINTS:
                raise TablesError(f"{Path(batch, name, name)}.log: {figure} = {value:g}, not {VGS_POINTS}")
        found, dropped = rows(device, Path(batch, name))
        info = {"device": device, "process": process, "temp": f"{temp:g}", "width_um": f"{WIDTH_UM:g}",
                "dropped": dropped}
        written.append(write(Path(out, f"{name}.csv"), found, info))
    return written


def load(device, process, temp, folder):
    """The table of a device at a process and temperature, served through the engine's gm/ID interface."""
    _model(device)
    table = gmid.read(Path(folder, f"{table_name(device, process, temp)}.csv"))
    wanted = {"device": device, "process": process, "temp": f"{temp:g}"}
    for key, value in wanted.items():
        if table.info.get(key) != value:
            raise TablesError(f"{table.source}: {key} is {table.info.get(key)!r}, not {value!r}")
    return table


# table points against direct operating points

@dataclass(frozen=True)
class Comparison:
    name: str
    table: float
    direct: float
    bound: float = CHECK_BOUND

    @property
    def error(self):
        return self.table / self.direct - 1

    @property
    def met(self):
        return abs(self.error) <= self.bound


def direct_deck(device, process, temp, w_um, l_um, vgs, vds, pdk_root=None):
    """Operating point of one device at VGS and VDS, printing the figures that a table point predicts."""
    model, sign = _model(device)
    vector = lambda parameter: f"@m.xl0.m{model}[{parameter}]"
    lines = [f"* direct point of {device} at {process}, {temp:g} C", *corners.header(_corner(process, temp), pdk_root)]
    lines += [f"Vg g 0 {sign * vgs:g}", f"Vd d 0 {sign * vds:g}", mos("L0", "d", "g", "0", "0", model, w_um, l_um)]
    lines += [
        ".control",
        "op",
        f"let id = abs({vector('id')})",
        f"let gm = {vector('gm')}",
        f"let cgg = {vector('cgg')} + {vector('cgso')} + {vector('cgdo')}",
        "let drain = abs(i(Vd))",
        "print id",
        "print gm",
        "print cgg",
        # gds as the slope of the whole drain current, as the tables take it
        f"alter Vd dc={sign * (vds + VDS_STEP):g}",
        "op",
        f"let gds = (abs(i(Vd)) - op1.drain)/{VDS_STEP:g}",
        "print gds",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def direct(device, process, temp, w_um, l_um, vgs, vds, folder, pdk_root=None):
    """ngspice's operating point of one device, as the figures of CHECKED."""
    return ngspice.run(direct_deck(device, process, temp, w_um, l_um, vgs, vds, pdk_root), folder, CHECKED, "direct")


def compare(point, direct_figures, bounds=None):
    """Pairs the engine's operating point with the direct figures, in the order of CHECKED."""
    bounds = bounds or {}
    missing = [name for name in CHECKED if name not in direct_figures]
    if missing:
        raise TablesError(f"no direct figure for {', '.join(missing)}")
    predicted = {"id": point.id, "gm": point.gm, "gds": point.gds, "cgg": point.cgg}
    for name in CHECKED:
        if not direct_figures[name] > 0 or not math.isfinite(direct_figures[name]):
            raise TablesError(f"direct {name} = {direct_figures[name]!r} is not a positive number")
    return [
        Comparison(name, predicted[name], direct_figures[name], bounds.get(name, CHECK_BOUND)) for name in CHECKED
    ]


def check(table, device, process, temp, w_um, l_um, vgs, vds, folder, pdk_root=None):
    """The table's point at a grid VGS, scaled to another width through the engine's interface,
    against ngspice's operating point of that device."""
    curve = table.curve(l_um * 1e-6, vds)
    row = next((row for row in curve.rows if abs(row["vgs"] - vgs) < 1e-9), None)
    if row is None:
        raise TablesError(f"{table.source}: VGS = {vgs:g} V is not a grid point above the gm/id peak")
    width = w_um * 1e-6
    point = table.operating_point(width, l_um * 1e-6, row["id_w"] * width, vds)
    return point, compare(point, direct(device, process, temp, w_um, l_um, vgs, vds, folder, pdk_root))


def check_between(table, device, process, temp, w_um, l_um, gm_id, vds, folder, pdk_root=None):
    """A lookup by gm/id at a VDS between table points, against ngspice's operating point at the VGS it gives.
    gds is held to BETWEEN_GDS_BOUND, the rest to CHECK_BOUND."""
    width = w_um * 1e-6
    found = table.at_gm_id(l_um * 1e-6, gm_id, vds)
    point = table.operating_point(width, l_um * 1e-6, found.id_w * width, vds)
    figures = direct(device, process, temp, w_um, l_um, found.vgs, vds, folder, pdk_root)
    return point, compare(point, figures, {"gds": BETWEEN_GDS_BOUND})
