"""gm/ID tables: one device at one process corner and temperature, read from CSV and looked up by the engine."""

import bisect
import math
from hazsize.engine import EngineError, GmIdModel, TablePoint, positive, real
from hazsize.files import read_text

COLUMNS = ("l", "vds", "vgs", "id_w", "gm_id", "gds_id", "gsub_id", "cgg_w", "cgd_w", "cdd_w", "vth", "vdsat")

# lengths match a table length to this fraction, since they come from um in decimal
LENGTH_MATCH = 1e-9


class TableError(EngineError):
    pass


class Curve:
    """One length at one VDS: the rows from the top of the sweep down to the nearest peak of gm/id."""

    def __init__(self, rows, where):
        rows = sorted(rows, key=lambda row: row["vgs"])

        # Below that peak gm/id can fall and rise again (leakage, or a dip in weak inversion), so a value
        # would have several points.
        branch = [rows[-1]]
        for row in reversed(rows[:-1]):
            if row["gm_id"] <= branch[-1]["gm_id"] or row["id_w"] >= branch[-1]["id_w"]:
                break
            branch.append(row)
        branch.reverse()
        if len(branch) < 2:
            raise TableError(f"{where}: fewer than two points past the gm/id peak")
        self.rows = branch
        self.where = where

        # keys in rising order for bisect, gm/id reversed
        self.log_gm_id = [math.log(row["gm_id"]) for row in reversed(branch)]
        self.log_id_w = [math.log(row["id_w"]) for row in branch]

    def span(self, key):
        values = [row[key] for row in self.rows]
        return min(values), max(values)

    def at(self, key, value):
        """Every column at gm/id or id/W = value. Both are power laws in strong inversion, so the
        fraction between neighbours is taken in their logarithms, and id/W and gm/id follow it likewise."""
        low, high = self.span(key)
        if not low <= value <= high:
            raise TableError(f"{self.where}: {key} = {value:.6g} is outside the table's {low:.6g} to {high:.6g}")
        target = math.log(value)
        if key == "gm_id":
            keys = self.log_gm_id
            index = min(max(bisect.bisect_right(keys, target), 1), len(keys) - 1)
            upper = len(self.rows) - index
            first, second = self.rows[upper], self.rows[upper - 1]
        else:
            keys = self.log_id_w
            index = min(max(bisect.bisect_right(keys, target), 1), len(keys) - 1)
            first, second = self.rows[index - 1], self.rows[index]
        start, end = math.log(first[key]), math.log(second[key])
        fraction = (target - start) / (end - start)

        point = {}
        for column in COLUMNS:
            a, b = first[column], second[column]
            if column in ("id_w", "gm_id"):
                point[column] = math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))
            else:
                point[column] = a + fraction * (b - a)
        point[key] = value
        return point


class GmIdTable(GmIdModel):
    """A swept device, served through the engine's gm/ID interface. Lengths and VDS are in metres and volts."""

    def __init__(self, rows, source="table", info=None):
        self.source = source
        self.info = dict(info or {})
        grouped = {}
        for row in rows:
            grouped.setdefault(row["l"], {}).setdefault(row["vds"], []).append(row)
        if not grouped:
            raise TableError(f"{source}: no rows")
        self.curves = {
            l: {vds: Curve(points, f"{source} at L = {l:.4g} m, VDS = {vds:.4g} V") for vds, points in by_vds.items()}
            for l, by_vds in grouped.items()
        }
        self.lengths = tuple(sorted(self.curves))

    def _length(self, l):
        l = positive("L", l)
        for length in self.lengths:
            if abs(l - length) <= LENGTH_MATCH * length:
                return length
        listed = ", ".join(f"{length * 1e6:g}" for length in self.lengths)
        raise TableError(f"{self.source}: L = {l * 1e6:g} um is not a table length ({listed} um)")

    def curve(self, l, vds):
        """The curve at a table length and one of its VDS values exactly."""
        curves = self.curves[self._length(l)]
        if vds not in curves:
            listed = ", ".join(f"{step:g}" for step in sorted(curves))
            raise TableError(f"{self.source}: VDS = {vds:g} V is not a table VDS ({listed} V)")
        return curves[vds]

    def _lookup(self, l, key, value, vds):
        length = self._length(l)
        vds = positive("VDS", vds)
        curves = self.curves[length]
        steps = sorted(curves)
        if not steps[0] <= vds <= steps[-1]:
            raise TableError(f"{self.source}: VDS = {vds:g} V is outside the table's {steps[0]:g} to {steps[-1]:g} V")

        index = bisect.bisect_left(steps, vds)
        if steps[index] == vds:
            point = curves[vds].at(key, value)
        else:
            below, above = steps[index - 1], steps[index]
            low, high = curves[below].at(key, value), curves[above].at(key, value)
            fraction = (vds - below) / (above - below)
            point = {column: low[column] + fraction * (high[column] - low[column]) for column in COLUMNS}

            # In saturation gds falls roughly as a power of VDS, so a log-log step follows it far better
            # than a linear one between the plan's widely spaced VDS points.
            power = math.log(vds / below) / math.log(above / below)
            point["gds_id"] = low["gds_id"] * (high["gds_id"] / low["gds_id"]) ** power

            # The impact-ionization current's slope grows about exponentially with VDS.
            if low["gsub_id"] > 0 and high["gsub_id"] > 0:
                point["gsub_id"] = low["gsub_id"] * (high["gsub_id"] / low["gsub_id"]) ** fraction
        point.update(l=length, vds=vds)
        return TablePoint(**point)

    def at_gm_id(self, l, gm_id, vds):
        return self._lookup(l, "gm_id", positive("gm/id", gm_id), vds)

    def at_density(self, l, id_w, vds):
        return self._lookup(l, "id_w", positive("id/W", id_w), vds)


def parse(text, source="table"):
    """Comment lines start with '#', and '# key = value' among them is kept as information.
    The first other line names the columns, and every line after it is one point."""
    info = {}
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                info[key.strip()] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{where}: the columns must be {','.join(COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields where {len(COLUMNS)} belong")
        row = {}
        for column, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{where}: {column} is not a number ({field!r})") from None
            try:
                row[column] = real(column, value)
            except EngineError as error:
                raise TableError(f"{where}: {error}") from None
        for column in ("l", "vds", "id_w", "gm_id", "gds_id"):
            if row[column] <= 0:
                raise TableError(f"{where}: {column} must be positive, not {row[column]!r}")
        rows.append(row)
    if header is None:
        raise TableError(f"{source}: no column line")
    return GmIdTable(rows, source, info)


def read(path):
    return parse(read_text(path, TableError), str(path))
