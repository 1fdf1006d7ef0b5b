# hazsize

hazsize sizes a two-stage Miller op-amp on the SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po) and carries it through to a signed-off block. A spec in TOML goes in. A sizing record, a SPICE netlist, a Magic layout with its LEF, and ngspice benches come out, and the layout is judged after extraction against the specification table.

The equation engine (doc/engine.rst) evaluates the amplifier from square-law or gm/ID device models, with gm/ID tables swept from the PDK's models by `make tables` (doc/tables.rst). `hazsize size SPEC --hand` sizes a new design from a spec, and the prediction check holds each of the engine's figures (gain, unity-gain frequency, phase margin, both slew rates, supply current and offset sigma) to ngspice's at tt within a stated bound (doc/hand_sizing.rst). `hazsize size SPEC` then optimizes it over every corner with Optuna (doc/optimizer.rst), and the committed sizing record (designs/miller_opamp/sizing.toml) came from it. Everything not yet built is listed in signoff/pending.

## Set-up

On a fresh machine, from the repository's root:

    make
    make test

`make` is the main job. It builds every view and the layout from source and runs sign-off. `make test` runs the unit tests. The views, the layout, the tables and the prediction check need only Python 3.11's standard library. The tests, the optimizer and the record check run in a virtual environment in .venv, made on first use from the pinned packages in requirements.lock.

The project needs these tools on PATH: ngspice, Magic 8.3 with the sky130A PDK under $PDK_ROOT, netgen, KLayout and `signoff`. `signoff` is the project's sign-off command. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Path | Holds |
|---|---|
| src/hazsize | the package: the kit's facts (kit.py), a design's paths (design.py), the amplifier's topology (topology.py), spec and record readers, corner headers, equation engine, gm/ID table sweep and lookups, hand sizing, bench runs on a record's schematic, prediction check, optimizer, record check, netlist writer, bench writer, layout check, the crossings and common-mode studies on the extracted netlist, ngspice runner, command line |
| src/hazsize/layout | the layout generator: geometry, primitives (unit rows with dummies, rings, MiM array, resistor), the op-amp's floorplan, and the Magic back end |
| src/hazsize/benches | bench templates: op, loop and slew for the binding rows, cmrr, psrr and noise for the stretch rows |
| specs | the specs of the designs, with the bench conditions: miller_opamp (the default, 5 pF), miller_opamp_2p (a fast buffer for 2 pF) and miller_opamp_10p (a low-power amplifier for 10 pF) |
| designs | a folder a design, with the sizing record and, for a signed-off design, the committed netlist and LEF |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, with our own inputs in tests/cases and the planted faults in tests/faults |
| doc | hand sizing, equation engine, gm/ID tables and runner, optimizer, layout check, sign-off figures with the stretch rows, the crossings study and the common-mode range of every signed-off size (with their generated reports in doc/crossings and doc/common_mode), design review table, CI run times |

## Designs

A design is one name shared by its spec (specs/NAME.toml, whose `design` key is NAME), its folder (designs/NAME, with the sizing record, the netlist and the LEF), its sign-off configuration (signoff/NAME.toml) and its build folder (build/NAME). Every make rule takes `DESIGN=NAME` (miller_opamp when it is not given), and every hazsize command takes the spec and finds the rest from it. The two sizes miller_opamp_2p and miller_opamp_10p have locked limits of their own, whose every corner gives the load and the reference current as the parameters cload and iref. Their benches read those parameters, the spec reader refuses a spec whose load or reference current differs from them, and their configurations, written by `hazsize configuration SPEC --write`, give the project's corners ss_hot_low_rc_low and fs_cold_high_rc_high the same parameters. A spec may keep a crossing of the crossings study as a corner of its configuration in a `[[crossing]]` table, and the three signed-off specs keep fs_cold_high_rc_high so (doc/crossings.rst). Each size's record was written by `hazsize size SPEC` alone, with the default seed and trial count (doc/optimizer.rst). A spec in tests/cases is found when specs/ has none of that name. Five of them, buffer_1p, amp_7p, amp_20p, heavy_load and light_fast, are the test designs of the sizing study (doc/own_spec.rst). Each has a record, a committed netlist and LEF in designs/ and a configuration in signoff/ written by `hazsize configuration SPEC --write`, so CI signs them off with the default design. doc/own_spec.rst takes a new spec through every step.

## Commands

| Command | Does |
|---|---|
| `make tables` | sweeps the gm/ID tables of both 5 V devices into build/tables and checks two points of each against direct operating points |
| `make size` | the hand sizing (`hazsize size SPEC --hand`) with the engine and the tables, into build/NAME/hand/sizing.toml; exits with status 1 when it misses a row at tt |
| `make optimize` | the optimizer: sizes the spec from the hand sizing over every corner and writes designs/NAME/sizing.toml, with its study in build/NAME/study.sqlite3 (`TRIALS=N` extends it to N trials); CI never runs it |
| `make record-check` | re-simulates the committed record at every corner on its schematic and holds its stored figures to 0.5% |
| `make prediction` | the engine's figures of the committed record beside ngspice's at tt; fails on a miss beyond its bounds |
| `make views` | writes the netlist into build/NAME/views and the bench decks into build/NAME/benches |
| `make layout` | writes the Magic Tcl and runs Magic, giving build/NAME/NAME.gds, .mag and .lef |
| `make layout-check` | reads the built GDS with KLayout and checks the guard rings, the dummies at both ends of every row and the common centroid of the pair and the mirror |
| `make signoff` | `signoff run signoff/NAME.toml` on what was just built; stops with an explanation when the design has no configuration |
| `hazsize configuration SPEC --write` | writes signoff/NAME.toml from the spec (its limits, the benches, the project's corner and the spec's crossings, the rebuilt views, RC extraction and the fixed list of faults) and the record's fault patches into tests/faults/NAME |
| `make study-check` | the default study of every test design in build/study-check, with the first feasible trial and the best current of each, or the rows that blocked it; outside CI |
| `make crossings` | the op, loop and slew benches on the extracted netlist at the 40 crossings of process, supply, temperature and passives, with a report in doc/crossings/NAME.rst; outside CI (doc/crossings.rst) |
| `make common-mode` | the common mode of the op and loop benches swept in 0.1 V steps at every sign-off corner on the extracted netlist, the slew step at both ends of the range, and the engine's range beside the measured one at tt, with a report in doc/common_mode/NAME.rst; outside CI (doc/common_mode.rst) |
| `make update-views` | copies the built netlist and LEF over the committed ones in designs/NAME, after a change to the record or a generator |
| `make test` | pytest |

Sign-off compares the committed netlist and LEF with the ones it finds freshly built, so a change to the record must be followed by `make update-views` and a commit of both views. CI (.ci/run) runs `make test` once, then the record check and sign-off of every design that has a configuration in signoff/. It prints each design as passed, open or failed from the last line of its sign-off, and only SIGNOFF PASS counts as passed.

The limits in signoff/*.limits.toml are locked and never edited here.
