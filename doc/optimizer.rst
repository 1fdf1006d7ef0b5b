Optimizer
=========

``hazsize size SPEC`` (``make optimize`` for the default spec) searches for the amplifier with the least supply current that meets every binding row at tt, ss_hot_low, ff_cold_high, sf_cold_low, fs_hot_high and the project's ss_hot_low_rc_low. It starts from the hand sizing (doc/hand_sizing.rst) and writes the best record it finds. The optimizer runs only when a design is resized. Its record is then frozen and committed, and CI never reruns it (design review S2). ``make record-check`` re-simulates the committed record's stored figures instead.

The study
---------

The study is an Optuna study with the multivariate TPE sampler, seed 7, and a count of trials run one after another. Its first three trials are the hand sizing and the hand sizing with k5 and k7 scaled by 0.75 and 0.5, because the hand sizing aims high with its margins and TPE alone seldom finds the narrow feasible region at low current. The hand sizing, held to the search space below, is the first trial even where it misses a row, and the optimizer then prints which rows it misses.

The search space
----------------

Every variable is an integer or a choice, so each record is exact. Widths and Rc's length are counted in 5 nm steps, so that every record lands on the grid. The MiM side of Cc and the width of Rc stay those of the hand sizing.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
     - Range
   * - pair_w
     - unit width of the input pair M1 and M2
     - 7 to 15 um in 5 nm steps
   * - pair_l
     - length of the pair
     - 1, 1.5, 2, 3 or 4 um
   * - pair_units
     - units of M1, and as many of M2
     - 2 to 20, even
   * - mirror_w
     - unit width of the mirror M3 and M4
     - 7 to 15 um in 5 nm steps
   * - mirror_l
     - length of the mirror
     - 1.5, 2, 3, 4 or 6 um
   * - mirror_units
     - units of M3, and as many of M4
     - 2 to 8, even
   * - bias_w
     - width of the bias unit that M5, M7 and M8 repeat
     - 7 to 15 um in 5 nm steps
   * - bias_l
     - length of the bias unit
     - 1, 1.5, 2, 3 or 4 um
   * - k5
     - bias units of the tail M5
     - 1 to 8, or fewer where the supply limit leaves less room
   * - k7
     - bias units of the output stage's sink M7
     - 2 up to what the supply limit allows with M8 (23 for the default spec)
   * - m6_w
     - unit width of the output device M6
     - 7 to 15 um in 5 nm steps
   * - m6_l
     - length of M6
     - 0.5, 0.6, 0.8, 1, 1.5 or 2 um
   * - m6_units
     - units of M6
     - 1 to 16
   * - cc_units
     - MiM units of Cc
     - 1 to 8
   * - rc_l
     - length of Rc
     - 0.525 to 8 um in 5 nm steps

Apart from k5 and k7, whose bounds follow the spec's supply limit, the space is the same for every spec, because the layout places its rows and taps for the sizes in it. The first trial takes each value of the hand sizing that lies outside the space as the nearest choice or the nearer end of its range. ``hazsize size`` prints each value so taken, and the record's header names them, for example "The first trial holds the hand sizing to the search space: cc_units 14 taken as 8." The first trial is then not the hand sizing itself, so a hand sizing that met every row may be followed by a first trial that does not.

Trials
------

A trial writes its record and netlist and runs the op, loop and slew benches at every corner, 18 ngspice runs of one thread each at six corners (21 with a spec's crossing), spread over a process pool of as many workers as ``nproc`` reports, each run in its own folder. The objective is the supply current at the worst corner. The constraints, which Optuna's constraints function takes, are the binding rows with these margins at their worst corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Held to
   * - dc_gain
     - the limit plus 2 dB
   * - unity_gain_frequency, slew_rise, slew_fall
     - 10% above the limit
   * - phase_margin
     - the limit plus 5 deg, or plus the spec's own ``phase_margin_deg`` under ``[optimizer]`` (10 deg for the default spec)
   * - supply_current
     - the limit
   * - offset
     - abs(vos at tt) plus 4 sigma of the engine's Pelgrom estimate within the limit (design review R1)

The margins leave room for the layout's parasitics. The record that the default spec's study gave at commit c8b24dc with 5 deg lost 7.6 deg of phase margin to RC extraction at sf_cold_low (66.30 deg on the schematic, 58.75 deg extracted) and failed sign-off, so specs/miller_opamp.toml holds its trials 10 deg above the limit. The test designs keep 5 deg, which their sign-offs passed with. A trial whose runs fail, from no convergence or a missing measurement, scores 10 on every constraint and 10 mA of current, and the study goes on (design review R9). Each trial prints one line with the worst figure of each row, the offset bound, whether it is feasible, and the best current so far. On the best feasible trial the op bench runs 30 fixed-seed mismatch samples at tt, and the record stores their mean and sigma with the schematic figures of every corner. Its first lines name the exact command that made it, with ``--config``, ``--trials``, ``--seed`` and ``--sampler`` where they were given, so that the same command in the same checkout writes the same record. The options that leave the record as it is (``--out``, ``--study``, ``--runs`` and ``--workers``) are not named. The header goes on with the spec, the seed, the trial count, the corners and the versions of optuna, numpy and Python, all pinned in requirements.lock, and with the values that the search space held.

Sizing with the same seed and 8 trials gives byte-identical records with one worker and with three (tests/test_optimize.py, design review R10). The test sizes tests/cases/heavy_load.toml, whose hand sizing is feasible already, so that 8 trials reach a record.

Resuming a study
----------------

The study lives in an SQLite file, build/NAME/study.sqlite3 (``--study`` names another), as an Optuna RDB storage. One file holds a study for each sampler and seed, named NAME_SAMPLER_seedSEED. ``--trials N`` is the count of finished trials that the study should hold, so ``make optimize TRIALS=600`` after a 120-trial run adds 480 trials instead of starting again. A count at or below what is stored runs nothing and writes the record of the study's first N trials, which is the record that a fresh N-trial run gives.

A study keeps what it was made from, and a run that finds any of it changed is refused with the first difference named, before any trial runs or any record is written. The same holds when the study already holds every trial asked for. The file (or the study in it, with ``optuna delete-study``) must be removed to start again. For example, after MARGINS["phase_margin"] goes from 5 to 3 deg, the next run stops with "the study miller_opamp_tpe_seed7 was made from other inputs, the first of them the margins (sha256 ... stored, sha256 ... now)". The inputs, in the order in which a difference is named:

.. list-table::
   :header-rows: 1

   * - Input
     - Kept as
   * - the spec file's text
     - SHA-256 digest
   * - the limits
     - digest of the limits as the spec reads them
   * - the hand sizing's record
     - digest
   * - the corners
     - their names
   * - the corners' conditions
     - digest of each corner's process, temperature, supply and passives
   * - the seed
     - the seed
   * - the sampler
     - tpe or random
   * - the search space
     - digest of the table above, with k5's and k7's bounds for the spec
   * - the warm starts
     - digest of their values
   * - the optuna version
     - the version
   * - the bench templates
     - digest of every .sp template in the package
   * - the margins
     - digest of MARGINS
   * - the figures of the rows
     - digest of ROW_FIGURES, the figure that each row reads
   * - the sigmas of the offset bound
     - OFFSET_SIGMAS
   * - the count of mismatch samples
     - MISMATCH_SAMPLES
   * - the netlist writer
     - digest of the source of netlist.py, topology.py and kit.py
   * - the code that runs and reads the benches
     - digest of the source of schematic.py, the benches package, corners.py and ngspice.py
   * - the code of the offset bound
     - digest of the source of amplifier.py and engine.py
   * - the gm/ID tables at tt
     - digest of the two tables at tt and 27 C that the offset bound reads
   * - the kit's model files
     - digest of every file that the corners' deck headers include, followed through their own includes
   * - the ngspice version
     - as ``ngspice -v`` prints it, for example ngspice-45
   * - the hazsize version
     - the installed package's version, or pyproject.toml's when hazsize runs from its source

A change to the rest of the code, such as the constraints and the choice of the best trial in optimize.py, is caught only through hazsize's version, which changes with a release and not with each commit. The seed and the sampler are also part of the study's name, so another seed or sampler starts a study of its own in the same file. Only one process may use a study at a time, since nothing locks it.

Optuna's sampler keeps its random state in memory, and a resumed study must draw the same trials as one that ran through. So a new sampler is set before every trial, seeded from the pair of the seed and the count of finished trials through numpy's SeedSequence. Seed 8 therefore draws other trials than seed 7, and not the same ones one trial later. TPE reads only finished trials, so the draws follow from the stored trials and the count alone. A trial left running by a process that was stopped is marked failed on resume. If it was one of the warm starts, it is enqueued again in its place. The record then names each resume point in its header, for example "Resumed at 11 finished trials (trial 11 left running, marked failed)". Trial numbers after such a resume are shifted by the failed trials, and nothing in a feasible record names a trial number. tests/test_optimize.py checks that a run of 16 trials and the same run stopped at 11 and resumed, cleanly or in the middle of a trial, give the same record apart from that line, with benches replaced by a function of the record, and once with ngspice (8 trials against 5 and then 3 more). The storage costs about 0.1 s a trial against 1.5 to 4.8 s of ngspice runs, and about 3.6 kB a trial.

Each trial prints one line:

.. code-block:: text

   trial 5: worst phase_margin -5.0%, gain 80.0 dB, ugf 12.35 MHz, pm 66.0 deg, rise 6.00, fall 7.00 V/us, idd 123.4 uA, offset bound 4.50 mV, feasible, best 120.0 uA

The worst margin is the largest violation over the rows, as a percent of the limit, with the row's margin of the table above included. It is negative when every row is met with room. The figures are each row's worst over the corners, and the last figure is the least worst-corner current of the feasible trials so far.

A study that ends with no feasible trial writes the least-violating trial's record to build/NAME/infeasible/sizing.toml and exits with status 1. The least-violating trial has the least largest violation, then the least sum of violations, then the lower number. The record's header says that it is not feasible and names each blocking row with its worst figure, its corner and its limit with margin, for example "blocked by ugf: 10.5 MHz at ss_hot_low against 11 MHz (the limit 10 MHz plus 10%), +5.0% of the limit". With ``--out``, the infeasible record goes to infeasible/ beside it instead.

Every study ends with one line that sums it up, "study: first feasible at trial F of N, best trial B at I uA", or "study: no feasible trial in N" followed by the rows that blocked the least-violating trial. ``make study-check`` runs the default study of every test design, each in a cleared folder of its own under build/study-check, and prints that line for each design. It stops with status 1 only when a run crashes, that is when it ends without the line or fails after a feasible trial. It runs outside CI, since one study of 120 trials took 567 s on two cores (Benchmark, below) and the check runs one for each test design. ``TRIALS`` and ``WORKERS`` pass ``--trials`` and ``--workers`` to each study.

The committed record
--------------------

designs/miller_opamp/sizing.toml came from ``hazsize size specs/miller_opamp.toml --trials 600 --workers 3`` on the working tree that became commit cd39300, which its header names without ``--workers`` (the worker count does not change the record), with the spec's phase margin held 10 deg above the limit. It was written into a scratch folder (``--out``, ``--study`` and ``--runs``) and copied into designs/miller_opamp. The spec keeps the crossing fs, 3.6 V, -40 C with res and cap high, which the crossings study found 17.6 deg below the phase margin's limit on the record before (doc/crossings.rst), and the configuration adds it as the corner fs_cold_high_rc_high, so the study held every row at seven corners. Its first feasible trial was trial 30, and its best was trial 525 at 134.2 uA at the worst corner (fs_hot_high) on the schematic, with k5 = 4 and k7 = 8 and a worst phase margin of 73.21 deg at ss_hot_low_rc_low.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Unit W/L (um)
   * - M1, M2 (each)
     - 16
     - 10.795/1.5
   * - M3, M4 (each)
     - 8
     - 8.145/4
   * - bias unit (M8 one, M5 four, M7 eight)
     - 13
     - 10.945/2
   * - M6
     - 13
     - 13.035/0.6
   * - Cc
     - 5 MiM units of 17.53 um, 3.126 pF at tt (``passives.of_record`` in a one-off run on the same tree)
     -
   * - Rc
     - res_xhigh_po 1.41 x 2.705 um, 4.04 kOhm at tt (the same run)
     -

After RC extraction it passes sign-off with 134.1 uA at the worst corner and 71.30 deg of phase margin at ss_hot_low_rc_low (doc/signoff.rst). The record before it came from the same command at commit 0b634a7 without the new corner: 128.4 uA at trial 398, with 20 pair units of 14.035/2 um, 7 MiM units and Rc 3.55 um long (5.29 kOhm at tt). It lost its phase margin at -40 C with res and cap high, because its larger Rc put the zero low enough that the loop gain levelled off above 0 dB (doc/crossings.rst). The present record has a shorter Rc and less Cc, and holds the new corner with 5.8 uA more.

The step's target was 100 uA at the worst corner, and it is not reached. The reference is 10 uA and the supply current is (1 + k5 + k7) times it, with 1 to 2.5% more from the mirrors' VDS. k5 + k7 = 9 therefore gives 100 to 102.5 uA, and the next step down is k5 + k7 = 8 at about 90 uA. The study at commit c8b24dc also ended at k5 + k7 = 9, and with the larger margin the record of commit 0b634a7 needed k5 + k7 = 11, and the present one, with the new corner, 12. The rest of this paragraph is from a rerun of the study at commit 4e00892, whose trial folders hold every corner's figures, and 17 of its trials drew from 85 to 100.5 uA (15 with k5 + k7 = 8 and two with 7). Held to the optimizer's margins, 16 of them missed the unity-gain frequency, whose worst corner was ss_hot_low in 15 and ss_hot_low_rc_low in one. 14 missed the rise slew, mostly at ss_hot_low, and 12 the phase margin, each at ss_hot_low_rc_low. Trial 295 (k5 = 3, k7 = 5, 96.3 uA) met every frequency and slew row with its margin and missed only the gain's margin (71.3 dB at fs_hot_high against 72 dB) and the offset bound (6.38 mV against 6 mV). That study's best record had room on every row (12.3 MHz against 11, 69.6 deg against 65, 7.0 V/us against 5.5 and an offset bound of 5.5 mV against 6), so it is the 10 uA step of the current that binds. Going lower means holding the unity-gain frequency at ss_hot_low and the phase margin at ss_hot_low_rc_low with less current in M6 and the tail, which the search did not find, or a larger pair for trial 295's offset. A smaller reference, which the spec fixes at 10 uA, would make the steps finer.

These were the attempts, all with seed 7 on 8 cores:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Trials
     - Best current at the worst corner
   * - independent TPE, k5 up to 8 and k7 up to 24, the hand sizing alone as the first trial (code before commit 4e00892)
     - 150
     - 144.4 uA, found at trial 94
   * - multivariate TPE, k5 up to 6 and k7 up to 16, the hand sizing alone (code before commit 4e00892)
     - 400
     - 136.5 uA, at trial 191
   * - multivariate TPE with the three warm starts, commit 4e00892
     - 600
     - 102.5 uA, at trial 359
   * - the same, with each trial seeded through SeedSequence, the hand sizing judged at the worst corner and the last-ramp slew bench, commit c8b24dc
     - 600
     - 101.5 uA, at trial 588
   * - the same with the phase margin held 10 deg above the limit, commit 0b634a7
     - 600
     - 128.4 uA, at trial 398
   * - the same with the corner fs_cold_high_rc_high, commit cd39300
     - 600
     - 134.2 uA, at trial 525

signoff/pending keeps the target as an own row with the best figure.

The two sizes' records
----------------------

The two other locked sizes, miller_opamp_2p (2 pF, 10 uA reference) and miller_opamp_10p (10 pF, 5 uA), were sized by ``hazsize size specs/NAME.toml`` alone, with the default 120 trials and seed 7, which each record's header names. Neither needed a change to the method: each study found a feasible trial within the default count. The first run of each wrote its record into designs/NAME on four workers, and the later ones into scratch folders (``--out``, ``--study`` and ``--runs``, which do not change the record) on four or six. The committed records are the files that the runs marked committed wrote. All five ran on the working tree that became commit 2213f62, whose optimizer, benches and corners they used. On a clone of commit 2213f62, ``hazsize size specs/NAME.toml --workers 3`` (with ``--out``, ``--study``, ``--runs`` and the tables of the working tree, both sizes at once on six cores, about 11 minutes) wrote both committed records again byte for byte.

.. list-table::
   :header-rows: 1

   * - Run
     - Phase margin held above the limit
     - First feasible trial
     - Best trial and current at the worst corner
     - After RC extraction
   * - miller_opamp_2p, spec without an [optimizer] table
     - 5 deg
     - 27
     - 27, 191.6 uA
     - SIGNOFF PASS, with 61.79 deg at sf_cold_low (71.49 deg on the schematic)
   * - miller_opamp_2p, ``phase_margin_deg = 10``
     - 10 deg
     - 27
     - 27, 191.6 uA, the same record byte for byte
     - as above
   * - miller_opamp_2p, ``phase_margin_deg = 15``
     - 15 deg
     - 53
     - 53, 198.8 uA
     - SIGNOFF PASS, with 81.59 deg at sf_cold_low, but 50.60 deg at the crossing fs, 3.6 V, -40 C with res and cap high
   * - miller_opamp_10p, spec without an [optimizer] table
     - 5 deg
     - 0
     - 61, 71.3 uA
     - SIGNOFF PASS, with 61.76 deg at sf_cold_low (68.93 deg on the schematic)
   * - miller_opamp_10p, ``phase_margin_deg = 10``
     - 10 deg
     - 19
     - 19, 83.9 uA
     - SIGNOFF PASS, with 63.27 deg at sf_cold_low, but 51.38 deg at the crossing fs, 3.6 V, -40 C with res and cap high
   * - miller_opamp_2p with the corner fs_cold_high_rc_high (committed)
     - 15 deg
     - 70
     - 70, 223.9 uA
     - see doc/signoff.rst
   * - miller_opamp_10p with the corner fs_cold_high_rc_high (committed)
     - 10 deg
     - 37
     - 37, 95.7 uA
     - see doc/signoff.rst

The first records of both sizes passed sign-off, but RC extraction took 9.7 deg and 7.2 deg of phase margin at sf_cold_low, which left under 2 deg above the limit. The default design had already lost 7.6 deg there and failed (design review U11), so each size's spec now holds its trials further above the limit: 10 deg for miller_opamp_10p, as for the default design, and 15 deg for miller_opamp_2p, whose 2 pF load makes the layout's own capacitance count for more. The larger margin costs 7.2 uA on the 2 pF size and 12.6 uA on the 10 pF size, well inside their supply limits of 250 uA and 120 uA.

The crossings study then found every record below the phase margin's limit at the ten crossings of -40 C with res and cap high, which no locked corner pairs (doc/crossings.rst). Each spec now keeps the worst of them, fs at 3.6 V and -40 C with res and cap high, as a ``[[crossing]]``, which its configuration adds as the corner fs_cold_high_rc_high with the load and reference current of its limits, and the optimizer holds every row there with its margins. Both sizes were sized again by ``hazsize size specs/NAME.toml`` with the default 120 trials and seed 7, on the working tree that became commit cd39300, into scratch folders (``--out``, ``--study`` and ``--runs``) on two workers each, and the committed records are the files those runs wrote. An earlier run of each, with the same corners given by ``--config`` before the specs held the crossing, found the same trials and wrote the same records apart from the header. The new corner costs 25.1 uA on the 2 pF size and 11.7 uA on the 10 pF size, and both sizes still sit 10% and 20% inside their supply limits at the worst corner.

Benchmark
---------

The default count of 120 trials is set so that the size step ends within 10 minutes on two cores. A first timing at 150 trials took 655 s there (``taskset -c 0,1 hazsize size specs/miller_opamp.toml`` at commit 100c41d with the default raised to 150 for that timing), about 4.2 s a trial, and its record was byte-identical to the one that 8 cores wrote. With 120 trials, on a quiet machine at commit 100c41d:

.. list-table::
   :header-rows: 1

   * - Run
     - 8 cores
     - 2 cores
   * - whole size step, 120 trials, with the hand sizing and the 30 mismatch samples
     - 203 s
     - 567 s
   * - one trial's 18 ngspice runs on the committed record, three times (``optimize.measure`` at commit 100c41d, since moved to ``schematic.measure``)
     - 1.5 to 1.6 s
     - 4.4 to 4.8 s

TPE against Optuna's RandomSampler, both with seed 7, 120 trials and the same three warm starts, in the 150-trial runs at commit 100c41d, of which the first 120 are the same as a 120-trial run, because a trial's draw follows from the seed, its place in the study and the trials before it. Those runs seeded each trial with the seed plus the count of finished trials, so the present code draws other trials. The 120-trial TPE run above printed the same 120 trial lines as the first 120 of its 150-trial run.

.. list-table::
   :header-rows: 1

   * - Sampler
     - First feasible trial
     - Best current in 120 trials
   * - multivariate TPE
     - 26
     - 141.6 uA, at trial 44
   * - random
     - none in 150
     - none

The 102.5 uA of the record of commit 4e00892 and the 101.5 uA of commit c8b24dc needed the longer run of 600 trials. 120 trials find a feasible design but stay at 141.6 uA, so a resize on two cores should be given more trials if the time allows.
