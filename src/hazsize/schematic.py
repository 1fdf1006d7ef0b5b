"""The op, loop and slew benches on a record's schematic netlist, at corners and over mismatch samples."""

import statistics

from hazsize import benches, corners, netlist, ngspice

BENCH_FIGURES = {"op": ("idd_ua", "vos_mv"), "loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
                 "slew": ("rise_v_per_us", "fall_v_per_us")}


def _decks(sizing, spec, generator):
    values = benches.conditions(spec, sizing.cell)
    cell = netlist.subcircuit(sizing, generator)
    return {bench: benches.fill(benches.template(bench), values, f"{bench}.sp") for bench in BENCH_FIGURES}, cell


def measure(sizing, spec, every_corner, folder, workers=None, generator="hazsize", pdk_root=None):
    """{corner: {figure: value}} from the three benches at each corner."""
    texts, cell = _decks(sizing, spec, generator)
    runs = []
    for corner in every_corner:
        header = corners.header(corner, pdk_root)
        runs += [ngspice.Run(f"{corner.name}_{bench}", ngspice.deck(texts[bench], header, cell), expect)
                 for bench, expect in BENCH_FIGURES.items()]
    results = ngspice.run_all(runs, folder, workers)
    return {corner.name: {name: results[f"{corner.name}_{bench}"][name]
                          for bench, expect in BENCH_FIGURES.items() for name in expect}
            for corner in every_corner}


def offset_samples(sizing, spec, corner, folder, samples, workers=None, generator="hazsize", pdk_root=None):
    """Mean and sigma of vos (mV) over the op bench's fixed-seed mismatch samples 1 to samples."""
    if samples < 2:
        raise ngspice.NgspiceError(f"a sigma needs 2 mismatch samples or more, not {samples}")
    texts, cell = _decks(sizing, spec, generator)
    runs = [ngspice.Run(f"sample_{seed}", ngspice.deck(texts["op"], corners.header(corner, pdk_root, seed), cell),
                        BENCH_FIGURES["op"]) for seed in range(1, samples + 1)]
    results = ngspice.run_all(runs, folder, workers)
    offsets = [results[f"sample_{seed}"]["vos_mv"] for seed in range(1, samples + 1)]
    return {"samples": samples, "mean_mv": statistics.mean(offsets), "sigma_mv": statistics.stdev(offsets)}
