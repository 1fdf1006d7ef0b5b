Design review table
===================

Each finding of the plan's design review is kept here with the test or run that must cover it, and whether that test exists in the repository yet. Rows R1 to R11 come from the first review of the plan. Rows S1 and S2 come from the second review, and were checked against the plan as it stands. Rows F1 and F2 are faults of the first cut, found when it was tried as a new user would. Rows T1 to T5 are faults of the optimized block and its own checks, found by trying it as a new user would, by a random mutation draw against the project's checks (seed 20261225, 40 mutants, 30 killed) and by reading the code. Rows T6 to T8 are faults found by sizing two other chips' specs as a new user would. Rows U1 to U9 come from a reading of what landed for those rows and from a second mutation draw on the own checks and benches (seed 20261226, 40 mutants), row U10 from signing off the test designs, rows U12 to U14 from sizing and signing off the two locked sizes miller_opamp_2p and miller_opamp_10p, and rows U15 and U16 from the crossings study and the common-mode sweep of the three signed-off sizes. Those specs are kept outside the project so that nothing is tuned to them, and the project's own specs of that kind are in tests/cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The optimizer bounded only the engine's offset sigma, while sign-off judges the mean plus and minus three sigma of 30 samples, which scatters by about 13%.
     - high
     - The optimizer holds abs(vos at tt) plus 4.0 engine sigma to 6 mV, the hand sizing uses the balance condition, and 30 samples run on the best trial.
     - the bound's test with a case just past it, the record's Monte Carlo figures, spec:offset after extraction
     - yes. The optimizer holds the bound as a constraint, with cases just inside and past it in tests/test_optimize.py (test_just_past_the_offset_bound), and the committed record stores its 30 samples' mean (-0.68 mV at commit b0ec157) and sigma (1.30 mV), which ``make record-check`` re-simulates. spec:offset after RC extraction reads -4.43 mV to 4.52 mV as mean plus and minus three sigma (``.ci/run`` at commit 100c41d, doc/signoff.rst). The hand sizing uses the balance condition (tests/test_sizing.py).
   * - R2
     - Dummies of the input pair tied to vdd sit inside a well at the tail and forward-bias into it.
     - high
     - Every dummy is tied to the net of its own well or substrate, so the pair's dummies go to tail.
     - a planted layout with a pair dummy at vdd fails the layout check; supply current after extraction
     - yes. ``make layout-check`` reads the GDS and fails a row whose end has no dummy on its well's net, and a pair dummy on vdd by name (tests/test_layout_check.py). The planted fault tests/faults/pair_dummy_vdd.patch ties the pair's dummies to vdd and is a sign-off [[fault]] on the layout check. With the dummies on tail the supply current after extraction is 100.9 uA at tt (``.ci/run`` at commit 100c41d); with the fault it reached 1.44 mA at ff_cold_high (``signoff run signoff/miller_opamp.toml --only lvs,pex,drc,spec`` on a copy of commit a45e413 with the patch applied, which also failed LVS, DRC, the gain, the phase margin and the offset).
   * - R3
     - Lengths on the 5 nm grid and VDS off the table points left the engine unable to evaluate an optimized record.
     - high
     - L is one of the ten table lengths, and lookups interpolate in VDS.
     - the prediction check on the committed record, a lookup between VDS points against an operating point
     - The record reader holds L to the table lengths, and the prediction check evaluates the committed record and the hand-sized ones with the engine (tests/test_predict.py, tests/test_sizing.py). ``make tables`` compares a lookup between VDS points with a direct operating point: id, gm and cgg lie within 0.5%, but gds of the nfet reads 5.5% high at L = 2 um and VDS = 1.0 V (commit 1abf6c5), so the 2% of this row is met for every figure but gds. That case is a listed miss in tests/test_tables.py and signoff/pending.
   * - R4
     - A fractional mirror ratio gives unit counts that miss LVS's 1%.
     - medium
     - k5 and k7 are integers, each group has one unit width, and the record keeps unit counts.
     - the record reader rejects a fractional ratio; LVS on the built layout
     - yes
   * - R5
     - Routing on li, met1 and met2 alone cannot reach the MiM plates, so Cc is open.
     - medium
     - Routing uses li and met1 to met4, with via stacks to both plates of Cc.
     - LVS clean on the built layout; the opened-Rc fault fails lvs
     - yes. LVS passes, and the planted open-Rc fault fails it.
   * - R6
     - Headers taken from the kit's process sections use nominal R and C, so ss_hot_low loses its high cap.
     - high
     - Each corner's header is built from the locked corner table, with the fet, res and cap files included one by one.
     - the ss_hot_low header test; one figure against ``signoff sim`` within 0.5%
     - yes, tests/test_corners.py holds ss_hot_low to the high files and ff_cold_high to the low ones, and the op and loop benches at ss_hot_low to ``signoff sim`` within 0.5%
   * - R7
     - On 2 cores the size step takes four times as long, and a rebuilt record reran the optimizer in the gmII fault.
     - high
     - The trial count is set from a run timed on two cores, and no fault reruns the optimizer.
     - a timed 2-core run of .ci/run; the gmII fault's time in the sign-off log
     - yes. The default trial count comes from a size step timed on two cores (doc/optimizer.rst), the gmII fault runs ``make prediction`` on the committed record and never the optimizer, and doc/ci_times.rst has the 2-core run of .ci/run.
   * - R8
     - The engine's phase margin left out the 1/(Rc CI) pole and the mirror's pole-zero pair, so it reads 8 deg high.
     - medium
     - The engine adds both terms.
     - the prediction check at tt within 8 deg
     - yes. tests/test_predict.py (test_committed_record_meets_every_bound_at_tt) holds the engine's phase margin of the committed record to ngspice's loop bench at tt within 8 deg, and ``make prediction`` on the committed record gave 83.12 deg against 82.83 deg at commit ba302b7 (doc/hand_sizing.rst has the whole table at three corners). tests/test_engine.py holds the formula to a hand calculation.
   * - R9
     - A failed measure in a start-up trial stopped the whole Optuna study.
     - medium
     - A failed run scores the trial infeasible with a fixed violation, and the study goes on. Sign-off still fails the row.
     - a test with such a trial
     - yes, tests/test_optimize.py (test_failed_trial_is_infeasible_and_the_study_goes_on)
   * - R10
     - Several workers on one study, or unpinned packages, make the record depend on timing.
     - medium
     - Trials run in sequence in memory, only a trial's runs go to an executor, and versions are pinned.
     - sizing twice gives the same record; one worker against four
     - yes, tests/test_optimize.py (test_same_seed_gives_the_same_record_with_one_worker_and_with_four), with optuna and numpy pinned in requirements.lock
   * - R11
     - The lecture rounds A1 and A2 before multiplying, so an exact engine gives 1111 V/V against 1109.
     - low
     - The test holds the product to 0.5% of 1109 V/V and 61 dB to 0.1 dB.
     - the engine's worked-example test
     - yes, tests/test_engine.py: 1111 V/V and 60.9 dB, within 0.5% of 1109 V/V and 0.1 dB of 61 dB
   * - S1
     - The crossings study runs only the op bench. Rc and Cc carry no DC current, so a crossing of res and cap low against ss reads the same as the locked corner, although a low Cc costs several degrees of phase margin.
     - high
     - Run the op, loop and slew benches at every crossing, on the extracted netlist, and repeat the study after any change to the record or the layout.
     - the crossings study report in doc/
     - The crossing (ss, 125 C, 3.0 V, res and cap low) read 61.3 deg against 77.6 deg at ss_hot_low on the first record (``signoff sim signoff/miller_opamp.toml loop --schematic`` at commit 382d8a2, with the crossing added as a corner). It is now the sign-off corner ss_hot_low_rc_low, and the record was changed to hold 70.1 deg there (the same run at commit b016e3d) and 69.0 deg after capacitance-only extraction at commit 6755117, 68.5 deg after RC extraction at commit 8182e78. The study itself is on the pending list with this rule.
   * - S2
     - Rounding to four digits does not make the optimizer repeatable across CPUs, since a figure can sit on a rounding boundary and change TPE's history.
     - medium
     - The committed record is frozen. CI builds the views from it and re-simulates its stored figures within a stated tolerance, the optimizer runs only when resizing, and the record is not in [[rebuilt]].
     - a re-simulation check of the record's figures
     - yes. ``make record-check`` in .ci/run re-simulates the committed record at each corner it was sized at (six, and seven for the three signed-off sizes) and its 30 offset samples, and holds each stored figure to 0.5% or a small floor in its unit (tests/test_optimize.py has cases just past it, a stored corner missing and garbled records). [[rebuilt]] holds only the netlist and the LEF.
   * - F1
     - Sign-off ran on capacitance-only extraction, because signoff/miller_opamp.toml left parasitics at its default "c", while the specification asks for Magic's RC extraction.
     - high
     - The configuration sets parasitics = "rc", and the figures after RC extraction are kept in doc/signoff.rst.
     - ``signoff run`` whole with RC extraction
     - yes, SIGNOFF PASS with RC extraction at commit 8182e78 (``make`` on a clean clone). The least margin is 8.5 deg of phase margin at ss_hot_low_rc_low, 0.57 deg less than with capacitance only (doc/signoff.rst).
   * - F2
     - The layout drew the mirror as ABAB in one row, so the centroids of M3 and M4 were one unit pitch apart.
     - high
     - The mirror is drawn ABBA in one row and the pair as two rows, the second the first reversed. The generator refuses a placement whose centroids differ by more than a tenth of a unit pitch, and the record refuses an odd unit count in M1, M2 or the mirror.
     - a test of the centroids from the unit positions of the placement, on the committed record and two other even counts, with hand-made placements one pitch apart that must fail
     - yes, tests/test_layout.py (the centroid tests) and tests/test_record.py (the odd counts)
   * - T1
     - The slew bench read feed-through as slew. At 100 fF the falling output dropped past both measuring levels within 3 ns through Cc, rebounded, and only then slewed, so the 20% to 80% measure read 508 V/us where the block slews at about 11 V/us. Some optimizer trials printed -0.65 V/us and were taken as real.
     - high
     - Each edge runs from the first crossing of the near level to the last crossing of the far level, and a slope that is not between zero and the input edge's own is a bench error with no figure.
     - stand-ins of a spike followed by a slow ramp on both edges; the fixed bench at 100 fF; sign-off on the fixed bench
     - yes. tests/test_benches.py reads a spike-and-ramp stand-in within 0.5% of the slope worked out from its breakpoints, and gives a bench error for a 0.99 ns ramp on either edge. At 100 fF on the extracted block at tt the fixed bench reads 9.55 V/us rising and 10.72 V/us falling against I5/(Cc + CI) = 10.99 V/us (doc/signoff.rst). At 5 pF it reads the same figures as before at every corner, and sign-off passes on it.
   * - T2
     - The layout check accepted a P+ ring whose net was ``substrate``, the name every bulk gets, and every P+ tap joins the substrate, so a ring with no wire to vss passed.
     - medium
     - A P+ ring takes its net from a second extraction in which taps reach only their contacts and metal, and it must be vss.
     - a planted floating-ring fault on the layout check
     - yes. tests/faults/p_ring_floating.patch leaves out the via from M6's vss trunk to its ring. It is a sign-off [[fault]] on ``make layout-check``, which fails the ring of M6 alone. LVS, DRC, extraction and every spec row pass on it (doc/layout_check.rst), so the layout check is the only check that catches it.
   * - T3
     - The listed misses in tests/test_tables.py were marked xfail(strict=True) without raises=, so a missing ngspice or a crash inside the check reported as the listed miss.
     - medium
     - Every listed miss names the exception that its miss raises.
     - a test where a crash inside a listed miss fails
     - yes. Each of the four listed misses names AssertionError, and tests/test_tables.py reruns one of them in a child pytest with ngspice off PATH, where it must fail rather than report the miss.
   * - T4
     - A mutation that swapped two arguments of the Pelgrom call put the predicted offset sigma 48% low, and every check passed, because the prediction check only reported the offset sigma, the DC gain and the supply current.
     - medium
     - The prediction check bounds the DC gain to 3 dB, the supply current to 10% and the offset sigma to 35%.
     - cases just past each bound; amplifier.offset_sigma against a hand calculation
     - yes. tests/test_predict.py has cases just inside and past each bound, and tests/test_engine.py holds amplifier.offset_sigma to a closed-form Pelgrom sum with unequal areas within 1%. The swap now reads 0.677 mV against 1.30 mV and misses (doc/hand_sizing.rst).
   * - T5
     - ngspice and Magic ran with no time-out, so a hung tool hung CI.
     - medium
     - Every ngspice, nproc and Magic run has a limit that only a hang reaches (600 s, 60 s and 900 s against runs of 2 s or less), in a process group of its own that is killed at the limit, and the error names the run's log.
     - a stand-in that never ends
     - yes. tests/test_runner.py and tests/test_layout.py run stand-ins of ngspice, nproc and Magic that never end, with the limit set to 1 s, and check the error and that no process is left.
   * - T6
     - A heavy load at low power. The hand sizing stopped after one line saying that it drew more than twice the supply limit, with none of its steps and no record, and the optimizer, which starts from it, stopped with it. Its fixed rules (Cc = 0.5 CL, M6 at the mirror's density of about 9 /V, p2 = 2 omega_u) put three quarters of the current in the second stage, and none of them could be set from the spec.
     - high
     - The hand sizing prints each step and the engine's figures at tt against every row with its margin. Where the first choice misses a row, it tries 2879 other choices of Cc against CL, M6's gm/ID with the mirror following through the balance, the lengths and p2, and keeps the one that meets every row with the least current, or else the closest, which it writes with each miss named before it exits with status 1. The optimizer starts from that record either way (doc/hand_sizing.rst).
     - the hand sizing of a 20 pF, 5 uA spec with a 90 uA limit; a supply limit that no choice meets; the command's exit status and record
     - yes. tests/test_sizing.py sizes tests/cases/amp_20p.toml, whose first choice draws 150 uA and whose chosen sizing draws 70 uA at Cc = 0.2 CL and M6 at 15 /V (``hazsize size tests/cases/amp_20p.toml --hand`` at commit fa894fb), and holds the default spec to a 30 uA limit, where the closest record is written with its supply miss and the command exits with status 1. At 150 uA on the default spec the search misses by 0.5 deg, which stays a listed miss.
   * - T7
     - A light load at high speed. The hand sizing predicted 56.5 deg against a 60 deg limit without a warning, and its record measured 32 deg at ss_hot_low_rc_low after extraction. ``hazsize predict`` missed its own bounds on it. The optimizer's 120 trials found no feasible trial, a larger ``--trials`` replayed the first 120, and a study with no feasible trial wrote nothing and did not say which row blocked it.
     - high
     - The hand sizing holds its prediction at tt to the limit plus 15 deg of phase margin and tries the other choices when it misses. The engine gives each slew edge its own rate. The optimizer's study lives in an SQLite file that ``--trials`` extends, and a study with no feasible trial writes its least-violating record under build/ and names each blocking row with its figure (doc/optimizer.rst).
     - the hand sizing of a 2 pF spec; the engine's slew edges against a hand calculation; a study stopped and resumed against one that ran through; a study with no feasible trial
     - yes. On tests/cases/light_fast.toml the first choice predicts 63.2 deg against the 75 deg target, and the kept choice (Cc = 1.0 CL, M6 at 12 /V and L = 0.5 um, p2 = 1.5 omega_u) predicts 76.35 deg (tests/test_sizing.py, and ``hazsize size --hand`` at commit fa894fb). Its record's prediction at tt is within every bound, with the falling slew at 42.0 against 46.2 V/us where the single rate read 22.1 (``hazsize predict tests/cases/light_fast.toml --record`` on that hand record, before and after commit bc1b265). tests/test_engine.py has the slew edges, and tests/test_optimize.py the resumed and the infeasible studies. Partly since the repair below (U3). Judged at tt alone, the hand sizing of buffer_1p reported every row met at 75.26 deg while its record measured 57.5 deg at ss_hot_low_rc_low. It now judges the phase margin and the unity-gain frequency at that corner as well and prints both (doc/hand_sizing.rst, The worst corner). tests/test_sizing.py holds a miss at that corner alone to exit status 1 and compares the engine's worst-corner phase margin with ngspice on buffer_1p's closest record (64.69 against 62.26 deg). No choice of buffer_1p meets the 65 deg target there, which is a listed miss in tests/test_sizing.py and signoff/pending.
   * - T8
     - ``make views CELL=x`` wrote miller_opamp's netlist under x's name, because no make rule passed the cell or the spec on. Every command took miller_opamp by default, the hand record went to build/DESIGN/hand while the netlist and layout read designs/CELL, the LEF had to be copied by hand, and the optimizer refused to start without signoff/DESIGN.toml with an error that did not say why it needs it.
     - medium
     - A design is one name. ``make DESIGN=NAME`` passes specs/NAME.toml (or tests/cases/NAME.toml) to every command, and every command finds the record, the views, the build folder and the sign-off configuration from the spec's design key, which must be the spec file's name. No code path holds a default design. A missing configuration is refused with what it is needed for and how to write one.
     - the derived paths; the make rules' commands for a test design; the refusals; no default in the package
     - yes. tests/test_design.py checks each path, ``make -n`` for a design in tests/cases, a spec file named after another design, the missing configuration's message, and that no file under src/hazsize names miller_opamp.
   * - U1
     - A study recorded its spec, limits, corners, seed and search space but not the code and the kit that made its figures. After MARGINS or slew.sp changed, ``make optimize`` said that a 120-trial study held every trial and wrote a record chosen under the old constraints, and ``TRIALS=300`` mixed both.
     - high
     - The study stores digests of the bench templates, MARGINS, ROW_FIGURES, OFFSET_SIGMAS, MISMATCH_SAMPLES, the netlist writer, the code that runs and reads the benches and the offset bound, the gm/ID tables at tt, the kit's model files (every file that the corners' headers include, followed through their own includes), the ngspice version and hazsize's version, and refuses a changed input by name (doc/optimizer.rst, Resuming a study).
     - a changed input of each kind; the model files of the kit on this machine; ngspice without a version
     - yes. tests/test_optimize.py changes each of the 22 inputs in turn on a finished study and expects its name in the refusal, and checks that every input has such a change.
   * - U2
     - The slew bench read a feed-through spike whose rebound stopped at 0.7 V before a 4 V/us ramp as 0.6 V in 28.6 ns, 21 V/us, without an error.
     - high
     - Each edge is read on its last ramp, from the last point before the far level's last crossing where the output moves at under a tenth of its speed there. Ringing (a turn back past the middle of the band after a pass of the far level that took half the last ramp's band time or more), an output step under half the input's, a read over less than a tenth of the band and a slope outside zero to the input edge's own are refused with an error (doc/signoff.rst, Slew measurement). A first version refused every turn past the middle after a pass, which failed light_fast's extracted feed-through at sf_cold_low and 52 of 480 trials of four test designs' studies.
     - a stand-in for the shallow rebound and one for each refused shape, each against its drawn ramp
     - yes. tests/test_benches.py reads the spike stand-in at exactly its 5.0 and 4.0 V/us ramps and refuses the shallow rebound, ringing, a stall, a short step and a turn past the settled level, with cases just inside and past each threshold, the feed-through time included. The bench's 5 ns step reads buffer_1p's falling edge at ss_hot_low 6% under a 0.5 ns step, a listed miss.
   * - U3
     - The hand sizing of buffer_1p reported every row met at tt (75.26 deg) and exited 0, while its record measured 57.5 deg at ss_hot_low_rc_low (amp_7p 58.6 deg).
     - high
     - The hand sizing judges the phase margin and the unity-gain frequency at ss_hot_low_rc_low as well, from the ss tables at the highest temperature with Cc and Rc at their low corner, prints both, and counts a miss there like one at tt (doc/hand_sizing.rst, The worst corner).
     - a miss at the worst corner alone; the engine's phase margin there against ngspice
     - partly. See T7. buffer_1p's closest choice predicts 64.69 deg against the 65 deg target, a listed miss.
   * - U4
     - The trial-count misses of amp_7p and light_fast read the committed record's header, so they could not notice a change either way. The Pelgrom test's comment claimed that unequal areas of M1 and M2 catch a swap, which the symmetric sum cannot show.
     - medium
     - ``make study-check`` runs the default study of every test design in a scratch folder and prints each one's first feasible trial and best current, or the rows that blocked it. The pending rows cite its named run in doc/own_spec.rst, and the header tests are gone. The Pelgrom test checks swaps that move the sigma (pair against mirror area, PMOS against NMOS coefficient, gm1 against gm3).
     - ``make study-check`` outside CI; the Pelgrom test against each swap
     - yes. ``make study-check WORKERS=8`` at commit 2c92ed2 found a feasible trial within the default 120 for each of the five test designs, amp_7p at trial 0 and light_fast at trial 27 (doc/own_spec.rst, The default study), so the two trial-count misses were met and left signoff/pending. tests/test_engine.py requires each swap that can show to move the sigma by at least 4%.
   * - U5
     - The five test designs had records, views and layouts but no configuration, so ``make DESIGN=amp_20p`` stopped with status 1 and CI never rechecked their records, and two records' headers named a command that did not make them.
     - high
     - ``hazsize configuration SPEC --write`` writes signoff/NAME.toml from the spec with the fixed list of faults, and the record's own fault patches into tests/faults/NAME. Every test design has one, and CI runs its record check and sign-off. The record's header names the command with the options that shape it (``--config``, ``--trials``, ``--seed``, ``--sampler``).
     - the writer against the committed configurations and patches; sign-off of every test design in CI
     - yes. At commit b0ec157 ``make DESIGN=NAME`` ended in SIGNOFF PASS for each of the five test designs, with all eight faults caught, and so did ``.ci/run`` on a clean clone (doc/ci_times.rst). Their headers name the command that made them, and a fresh run of amp_7p's wrote its record byte for byte (doc/own_spec.rst).
   * - U6
     - A spec with input-pair units of 13.93 um in two rows failed sign-off on LU.3 alone, the P-diffusion of the rows' facing edges lying more than 15 um from an N-tap, while the layout check passed it.
     - high
     - A contacted tap strip tied to the ring runs between neighbouring rows of every group, so every diffusion lies within reach of a tap for every width and count of the search space. Rc shorter than 0.51 um is refused by the layout, since its body would break poly.1a, and the search space starts at 0.525 um.
     - the reach of every unit to a tap contact over the search space; Magic DRC on its corners; a signed-off record with wide pair units in two rows
     - partly. tests/test_layout.py checks that every unit of eight corners of the search space and of every unit width from 7 to 15 um lies within 15 um of a tap contact, with cases on the limit and 5 nm past it, and Magic's DRC finds the top of the space clean and the same layout without its strips failing LU.3 alone. light_fast's record has pair units of 14.435 um in two rows and the default design's 14.035 um, and both are signed off in CI. No record reaches the top of the space (15 um), because the optimizer minimises the current and a spec made to push the pair there found units of 13.5 um at most or no feasible trial (doc/own_spec.rst), which signoff/pending lists.
   * - U7
     - .ci/run counted a design as passed on make's status, and SIGNOFF OPEN exits 0.
     - high
     - .ci/run reads the last line of each design's sign-off and prints the designs as passed, open or failed. Only SIGNOFF PASS counts as passed.
     - stand-in make runs that end in each verdict
     - yes. tests/test_ci.py runs .ci/run with stand-in tools for PASS, OPEN, FAIL, no verdict, a garbled verdict and a failed record check. Its stand-ins first printed a bare "SIGNOFF PASS", while sign-off prints the design's name and counts after the verdict, so the first clean-clone run (commit 932d092) counted all six signed-off designs as failed. The stand-in's pass line is now the last line of a real sign-off, kept in tests/fixtures.
   * - U8
     - Seeds overlapped between studies, ``_resume`` lost a warm start when stopped between its writes, the first trial clamped the hand record without saying so, the hand sizing's advice blamed the supply current where more trials were needed, and the docs named the wrong commit and figure.
     - medium
     - Each trial's sampler is seeded from SeedSequence(seed, count). A resume derives the waiting trials from the finished ones, so the next resume repairs a stopped one. ``hazsize size`` prints each clamped value and the record's header names it. The advice says what the hand sizing's miss shows.
     - seeds of neighbouring studies; a resume stopped after its first write; the clamp line; the advice text
     - yes, in tests/test_optimize.py and tests/test_sizing.py.
   * - U9
     - A mutation draw (seed 20261226, 40 mutants of the own checks and benches) left 8 survivors, and 3 more mutants were killed only by the 147 s resume test.
     - medium
     - A case for each: two gates at one point, the storage error's order, a trial at exactly zero margin, ``recheck.check`` with a stand-in bench, a length just past the table match, a slow fall inside its window, the balance branch's densities, the search space against doc/optimizer.rst, and fast tests of the offset bound and the best trial's Monte Carlo against a hand calculation.
     - each survivor's mutant on a copy of the package
     - yes. Each mutant was applied to a copy of src and failed its new test (tests/test_layout_check.py, tests/test_optimize.py, tests/test_recheck.py, tests/test_gmid.py, tests/test_benches.py, tests/test_sizing.py).
   * - U10
     - The engine put Rc's pole at 1/(Rc CI), which holds only where Cc is far above CI. On buffer_1p's record of its default study (Cc = 2.5 CI, the mirror's pole below the crossing) it read the phase margin at tt as 75.6 deg against ngspice's 86.9 deg, so ``make prediction`` failed without a fault and sign-off's check of the planted fault omega_u_uses_gm2 could not run on that design.
     - high
     - Rc's pole is (CI + Cc)/(Rc CI Cc), with CI and Cc in series (doc/engine.rst). The hand sizings of the seven specs choose the same sizes with either form.
     - the pole against a hand calculation and its limit for a large Cc; the prediction check on that record
     - partly. tests/test_engine.py and tests/test_predict.py, where the record, kept in tests/cases, now reads 82.4 deg and meets every bound. With the series form light_fast's record reads 89.05 deg against ngspice's 80.68 deg at tt, and the default design's present record 92.64 against 82.98 deg, both past the bound and listed misses, so every configuration holds the clean run of the engine's planted fault to the unity-gain frequency, which the fault corrupts (doc/hand_sizing.rst, Prediction check).
   * - U11
     - Sized again with the last-ramp slew bench and the new seeding, the default design's record (101.5 uA) met every row on the schematic with the optimizer's 5 deg, but RC extraction cost it 7.6 deg of phase margin at sf_cold_low (66.30 deg to 58.75 deg), and sign-off failed the phase margin. The record it replaced had lost 1.5 deg.
     - high
     - A spec may hold its trials to a larger phase margin above the limit (``[optimizer] phase_margin_deg``), and the default spec asks for 10 deg (doc/optimizer.rst).
     - the spec's margin just inside and past its range; a trial just past the larger margin; sign-off of the default design after extraction
     - yes. tests/test_spec.py holds the spec's margin just inside and past its range, and tests/test_optimize.py a trial just past the larger margin. The default design's record sized with 10 deg measured 71.34 deg at sf_cold_low on the schematic and 65.24 deg after extraction, and its sign-off ended in SIGNOFF PASS (``make`` at commit b0ec157, doc/signoff.rst).
   * - U12
     - The first records of the two sizes, sized with the optimizer's 5 deg, passed sign-off with under 2 deg of phase margin to spare: RC extraction took 9.7 deg from the 2 pF size (71.49 to 61.79 deg) and 7.2 deg from the 10 pF size (68.93 to 61.76 deg), both at sf_cold_low.
     - medium
     - Each size's spec holds its trials further above the limit (``[optimizer] phase_margin_deg``): 15 deg for miller_opamp_2p and 10 deg for miller_opamp_10p (doc/optimizer.rst, The two sizes' records).
     - sign-off of each size after extraction
     - yes. The records sized so keep 81.59 deg and 63.27 deg at sf_cold_low after extraction, and both sizes end in SIGNOFF PASS (doc/signoff.rst, The two sizes). The 2 pF size's unity-gain frequency then has the least room, 20.91 MHz against 20 MHz.
   * - U13
     - The 10 pF size's record drew two met2 wires of stage1, the mirror's and the one from Rc's lower end, to the channel's stage1 line 35 nm apart, and sign-off's DRC failed met2.2 (KLayout and Magic), while LVS passed.
     - high
     - Met2 wires that reach one channel line closer than met2's spacing without touching are joined by a bridge under the line, with one cut (the floorplan's ``bridged``).
     - the bridge just under and at the spacing, wires that touch or overlap, a third wire; Magic DRC of that record with and without the bridge
     - yes. tests/test_layout.py holds each case, and the record, kept in tests/cases as sizing_near_wires.toml, passes Magic's DRC with the bridge and fails met2.2 alone without it. No other committed record's layout changes.
   * - U14
     - The slew bench's 5 ns step read the 2 pF size's extracted falling edge at sf_cold_low as 12.33 V/us, where the same deck at 0.5 ns reads 17.99 V/us, since ngspice drew a stall in the rebound after the feed-through at the coarse step (the runs of doc/signoff.rst, miller_opamp_2p).
     - medium
     - none yet. A 1 ns step reads within 0.4% of 0.5 ns on that deck but took 34 s against 7.4 s (one-off runs of that deck at commit 2213f62, while other runs shared the machine), and every record's stored slew figures would move with the bench, so every design would be sized again.
     - the slew deck at 5 ns against 0.5 ns on the 2 pF size's record
     - no. tests/test_benches.py holds that case on the schematic (1.1% under) as a listed miss, and signoff/pending lists the extracted reading (hazsize:slew:print_step). The low reading errs on the safe side of the limit.
   * - U15
     - The locked corners never pair -40 C with res and cap high. On the records of commit 6d60473 the crossings study read the phase margin below 60 deg at all ten such crossings for every size, at worst 42.41 deg for the default design, 50.60 deg for the 2 pF size and 51.38 deg for the 10 pF size, all at fs, 3.6 V and -40 C, while every sign-off corner held 63 deg or more. A high Rc with a high gm1 at the cold end makes the loop gain level off above 0 dB past the zero, so it crosses among the higher poles.
     - high
     - Each spec keeps that crossing as a ``[[crossing]]``, which its configuration adds as the corner fs_cold_high_rc_high, and the three records were sized again with it (doc/optimizer.rst, doc/crossings.rst).
     - the crossings study of every signed-off size after the change; spec:phase_margin at fs_cold_high_rc_high in sign-off; the spec reader's and the configuration writer's tests of the crossing table
     - yes. After extraction the new corner reads 76.62, 69.03 and 77.87 deg in sign-off (doc/signoff.rst), and the study on a clean clone of commit cd39300 met every row at all 40 crossings for the default design and the 10 pF size. For the 2 pF size it met every figure that it read, but at sf, 3.6 V, -40 C with res and cap high the slew bench's 5 ns step gives no falling figure (22.6 V/us at a 0.5 ns step against 10 V/us), which stays listed with the print step (hazsize:slew:print_step). tests/test_spec.py and tests/test_design.py hold the crossing table's cases.
   * - U16
     - The benches hold the input common mode at 1.2 V. Tried on the committed block after extraction, the rows held from 0.4 to 2.1 V at tt but only from 0.6 to 1.8 V at ss_hot_low, at ss, 3.0 V and -40 C with passives low the unity-gain frequency was 5.4 MHz at 1.8 V, and at sf_cold_low the buffer lost its operating point above 2.2 V (output 0.7 V above the input, supply current 10 uA).
     - medium
     - ``make common-mode`` sweeps the common mode of the op and loop benches in 0.1 V steps at every sign-off corner on the extracted netlist, judges every binding row at each step (the offset over 30 samples at tt), places the 1 V slew step at both ends of the range found, and sets the engine's range from Lecture 11's formulas beside the measured one at tt (doc/common_mode.rst).
     - the common-mode report of every signed-off size; the range finder's and the engine range's own tests
     - yes. On a clean clone of commit cd39300 (doc/common_mode.rst) every size holds every binding row around 1.2 V at every corner, from 0.3 to 2.4 V at best (the default design at ff_cold_high and fs_cold_high_rc_high) and over 0.6 to 1.8 V at ss_hot_low for the default design, 0.7 to 1.8 V for the two sizes. The low ends are set by the DC gain and the high ends by the unity-gain frequency. The engine's saturation edges lie outside the measured ends at tt, by 0.34 to 0.47 V at the low end and up to 0.14 V at the high end, beyond the bound of 0.1 V, which stays listed (hazsize:prediction:common_mode). tests/test_common_mode.py holds the range finder's and the slew narrowing's cases on fake runners and the engine's range against a hand calculation.
