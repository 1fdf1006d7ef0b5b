gm/ID tables and the ngspice runner
===================================

The engine looks up nfet_g5v0d10v5 and pfet_g5v0d10v5 in tables that hazsize sweeps itself from the PDK's models. ``make tables`` runs ``hazsize tables``, which writes one CSV file per device, process and temperature into build/tables and then checks two points of each device against direct operating points. The tables are not committed. The sweep and the checks took 3.7 s on 8 cores (``make tables`` at commit 6766427).

Corner headers
--------------

Every deck that hazsize runs starts with a header built from a corner of the locked table in signoff/miller_opamp.limits.toml. The header takes the lines of the process's section of the kit's sky130.lib.spice and includes each file by its full path instead of calling ``.lib``. Where a corner sets res and cap, the typical resistor and capacitor files of the section are exchanged for those of its level, so ss_hot_low loads parameters_res_high.spice, parameters_cap_high.spice and rescap/res_high__cap_high*.spice (design review R6). The section's own ``.lib tt`` keeps nominal R and C, and the MiM capacitor is about 14% larger at cap high. The header ends with ``.temp`` and ``.param vdd``. A process, a level or a key that the table does not know, a corner with res but no cap, and a kit file that is missing are errors.

The tests in tests/test_corners.py hold the ss_hot_low header to the high files and ff_cold_high to the low ones. They also run the op and loop benches on the committed schematic (at commit 79551e6 the first cut) at ss_hot_low through our runner and through ``signoff sim ... --corner ss_hot_low --schematic --samples 0``. Supply current, offset and unity-gain frequency must agree within 0.5%, and they did in ``make test`` at commit 79551e6. The supply current moves by less than 0.5% between corners, because the reference sets it, so the offset carries the comparison of the op bench. ``signoff sim signoff/miller_opamp.toml op --schematic --samples 0`` gives 0.096774 mV at ss_hot_low and -0.034345 mV at tt, and the loop bench gives 15.582 MHz at ss_hot_low (the same command with loop, at commit 79551e6).

Runner
------

Each ngspice run gets its own folder, with a .spiceinit that sets one thread and the compatibility mode ``ngbehavior=hsa``, the same mode that sign-off uses for the kit. A batch of runs goes to a process pool with as many workers as ``nproc`` reports, each run in a folder of its own under the batch folder, such as build/runs/tables for the sweep and build/NAME/runs for a design. Figures are read from lines of the form ``name = value``. An ngspice error line, a non-zero exit, a figure printed twice, a value that is not a number and a figure that was expected but not printed are all errors that name the run's log. When runs of a batch fail, the error names every failed log.

Sweep
-----

One run per device, process (tt, ss, ff) and temperature (-40, 27 and 125 C) holds one instance per length (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6 and 8 um), each 10 um wide with the diffusion of the layout's units. Source and body are grounded, and VGS is swept from 0 to 3.6 V in 25 mV steps at VDS of 0.2, 0.4, 0.8, 1.65 and 3.3 V (negative for the pfet). That makes 18 runs of 7,250 points each.

Each point stores the columns that the engine reads (doc/engine.rst). The capacitances add the overlap and junction terms to BSIM4's intrinsic ones, because ``@m[cgg]`` and its kind leave those out. Each VDS is also swept again 10 mV higher, and the slope of the impact-ionization current (``@m[isub]``, from drain to body) is stored beside gds, because BSIM4's gds leaves it out too:

.. list-table::
   :header-rows: 1

   * - Column
     - From the instance's parameters
   * - cgg_w
     - (cgg + cgso + cgdo) / W
   * - cgd_w
     - (cgdo - cgd) / W
   * - cdd_w
     - (cdd + cgdo + capbd) / W
   * - gsub_id
     - the change of isub over the 10 mV step, over id

That slope matters when the devices are hot. For a 10/2 um pfet at ss and 125 C with 1.8 V across it, the drain current's slope was 2.4 times BSIM4's gds in a one-off ngspice run, and without it the engine read the first cut's DC gain at ss_hot_low 7 dB high (doc/hand_sizing.rst). The engine adds the two, so an operating point's gds is (gds/id + gsub/id) id.

The sweep's output is read strictly. A missing file, a point too few, a field that is not a number or a swept VGS off the grid is an error. A point without positive current or gm would be left out and counted in the table's ``dropped`` line, and no point of the current sweep is.

Note that gm/id of the 5 V nfet does not simply fall with VGS. In the tt, 27 C table at L = 2 um and VDS = 1.65 V it is 27.3/V at VGS = 0, dips to 17.4/V near 0.43 V and peaks again at 18.7/V at 0.75 V before strong inversion (``make tables`` at commit 79551e6). The lookups therefore keep only the rows from the top of the sweep down to the nearest peak, so a gm/id above about 18.7/V for the nfet, or above 22/V to 25/V for the pfet depending on L, is outside the table.

Lookups
-------

A lookup works at one of the table lengths and interpolates in gm/id (or id/W) within a curve and then between the two nearest VDS points. Between VDS points every column is linear except gds/id, which takes a log-log step because in saturation gds falls roughly as a power of VDS, and gsub/id, which takes an exponential step when both ends are positive. At L = 2 um and VDS = 1.0 V the nfet's gds reads 5.5% high (the table below). A length off the list, a VDS or gm/id outside the table, and a table of another device, process or temperature than the one asked for are errors.

Checks against direct operating points
--------------------------------------

``hazsize tables`` finishes with two points per device at tt and 27 C and L = 2 um. The first is a grid row at VGS = 1.5 V and VDS = 1.65 V. The second is a lookup at gm/id = 10/V and VDS = 1.0 V, between the table's 0.8 and 1.65 V. Each is scaled through the engine's gm/ID interface to a device of another width, 7.5 um for the nfet and 12.5 um for the pfet (the record's M6 and M1 units), and compared with ngspice's operating point of that device at the same VGS and VDS. The bound is 2% on id, gm, gds and cgg, except gds between VDS points, which is held to 10%. The command fails when a figure misses its bound. The direct point's gds is the slope of its whole drain current over a 10 mV step. At commit 1abf6c5, ``make tables`` gave these errors of the table against the direct point:

.. list-table::
   :header-rows: 1

   * - Device and point
     - id
     - gm
     - gds
     - cgg
   * - nfet_g5v0d10v5 at W = 7.5 um, grid row
     - +0.07%
     - +0.10%
     - +0.87%
     - 0.00%
   * - nfet_g5v0d10v5 at W = 7.5 um, between VDS points
     - -0.50%
     - -0.36%
     - +5.47%
     - +0.02%
   * - pfet_g5v0d10v5 at W = 12.5 um, grid row
     - +0.13%
     - +0.05%
     - +0.52%
     - +0.01%
   * - pfet_g5v0d10v5 at W = 12.5 um, between VDS points
     - +0.14%
     - -0.03%
     - +1.72%
     - +0.03%

tests/test_tables.py runs the same checks, adds the lookup at VDS = 2.5 V, and shows that the check catches a table with its cgg and cdd columns exchanged and an interface that scales by twice the width. A table with gm/id and gds/id exchanged does not load at all, because its curves no longer fall from a peak.

Limits of the tables
--------------------

The kit's models are binned in width and length, and the table's 10 um lies in the bin from 7 to 15 um of both devices (models_fet.spice of the PDK). A unit outside that bin follows other model parameters, so the per-width figures of the table are not meant for it. Even inside the bin the nfet at L = 1 um scales gds poorly with width, and the table reads a 7.5 um unit (the record's M6) 15% low. Near the edge of saturation gds changes too fast for the plan's VDS points, and at VDS = 0.3 V the pfet's gds at L = 2 um reads 41% high. Near the top of the grid the nfet's impact-ionization current grows faster than the exponential step, and at VDS = 3.0 V its gds at L = 2 um reads 21% low. These cases, and gds at VDS = 1.0 V against the 2% of design review R3, are tests marked as expected failures in tests/test_tables.py, which print their reasons in every run of ``make test``, and all are listed in signoff/pending (``make tables`` and the tests at commit 1abf6c5). Until the tables are swept at more widths and VDS points, the hand sizing should keep units between 7 and 15 um wide and give gds-critical devices 2 um or more.
