Design review
=============

The gm_cell plan went through one design review before any design work started.
It was looked at from three sides, namely ordinary operation, limits and mode changes, and the budgets.
The reviewers worked only from the requirements and the plan.
Every finding rests on a short schematic-level ngspice run on the kit's models with the reviewers' trial sizes, ideal sources where noted and no extraction.
D2 and D3 were rerun independently before the plan was fixed, and no requirement or limit was eased.

The findings are given in full in *Design review of the gm_cell plan*.
Parts are numbered and titled as in *gm_cell architecture*, section Order of work.
The work so far is part 1, the transconductor cell through layout and signoff in CI, part 2, the device tables, part 3, laws, sizing and the four attempts at the window (doc/sizing.md, doc/window.md), part 4, the first step of the bias generator, its vpos path on the schematic (doc/bias_generator.md), and part 5, attempt 5 on the schematic (doc/window.md).
Part 6 carries the chosen point through and re-draws the bias generator, part 7 lays gm_cell out whole and judges every row on its extracted netlist with the supply and phase faults, part 8 brings the hand-over views and the datasheet, and part 9 the crossings and the stretch rows.
A test that belongs to a later part is marked as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 16 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At tt, 27 C, Ibias 1 uA the replica current rose 7.6 to 10.4% from VDD 1.2 to 1.8 V with uncascoded mirrors at L of 4 to 8 um.
     - Blocks binding row ``ugf_supply_drift``.
     - MN9 is cascoded and MP9 uses L of 8 um or more. The drift is budgeted stage by stage.
     - A DC sweep of the bias generator with ``Ir(1.8 V)/Ir(1.2 V) - 1`` at most 3% at every corner and temperature comes with part 6, the bias generator re-drawn and gm_cell joined. The supply_sweep bench follows in part 7, every row on the extracted netlist. Neither is built yet.
   * - D2
     - At tt, 27 C and -40 C, 1.2 to 1.5 V, Ibias 1 uA, 10 kohm inductive at vpos at the unity-gain frequency took the phase to -93.4 to -97.5 degrees.
     - Blocks binding row ``phase_at_ugf``.
     - ``|Z_vpos(f_u)|`` is bounded at 0.035/gs (about 1.2 kohm) as a line of its own in the phase budget. The follower gets about 0.35 uA, paid for by running MP8 and MN9 at Ibias/8.
     - An AC current injected at vpos, printing ``|Z(f_u)|`` at every corner, comes with part 6, the bias generator re-drawn and gm_cell joined. The integrator bench on the real vpos against an ideal vpos comes with part 7, every row on the extracted netlist; the lead structure's attempt bench already sets its integrator on the shared vpos beside one on an ideal vpos (doc/window.md, attempt 5). The follower is gone from the plan since attempt 5.
   * - D3
     - With nfet_01v8_lvt filters (1/0.35 um) vbn - vm was -207 mV at -40 C, -93 mV at 27 C and -51 mV at 125 C, an input offset of 25 to 90 mV.
     - Blocks ``offset_3sigma`` through its mean and moves the bias point at -40 C.
     - Both filters are anti-parallel pfet_01v8_lvt pairs with L of about 4 um in an n-well tied to vm. The DC error budget is 0.3 mV.
     - The operating-point figures vm - vbn and vm - vbp must stay under 0.3 mV at ss/-40 C and ff/125 C on the extracted bias generator, in part 6, the bias generator re-drawn with its filters. The offset bench at ff/125 C follows in part 7, every row on the extracted netlist. Neither is built yet.
   * - D4
     - 40 dB needs vrep of 1.076 V or more at ss, -40 C, 3 uA, and at ff, 125 C, 0.1 uA vrep falls to 0.14 to 0.27 V, too low for an NMOS-pair follower.
     - Blocks ``dc_gain`` at ff/125 C or ``gm_flatness`` at ss/-40 C/1.2 V.
     - Sizing starts with the two-ended window check from the tables, which stops with a clear message when the window is empty. The follower form is chosen by simulation. A row that can't be met is recorded as out of reach after analysis and three recorded attempts.
     - ``altogm window`` and ``altogm size`` report both ends of the check (doc/sizing.md). The three recorded attempts are in doc/window.md, each run on the schematic at 27 conditions by ``make attempts``. The letter's structure reaches 9.6 dB, a replica-regulated vpos 35.5 dB, and the regulated structure with the P stacks' n-well biased forward at cold and reverse at hot 41.6 dB with -91.0 degrees, which is the chosen point. gm_flatness stays out of reach (best 40.6%, the chosen point 46.5%). The NMOS-pair follower is not used: with the regulated vpos the follower must take vrep from 0.40 to 1.19 V, so its input must reach both rails. The vpos operating point at ss, -40 C, 1.2 V, 3 uA with the designed follower, and the integrator and gm_sweep benches on the schematic and then extracted, come with parts 6 and 7.
   * - D5
     - With the input on the saturated devices, halving the load moved the phase from -89.6 to -90.2 degrees at tt/27 C and from -85.6 to -86.6 at ff/125 C, so the row never fails.
     - Blocks an acceptance item, not a binding row.
     - No design change, because the better design is not weakened to catch a fault. If the fault survives, ``design:fault:half_integrator_cap`` stays on the pending list with its measured shift.
     - The fault run at every corner on the extracted cell, with its figures recorded, comes with part 7. On the attempt bench it is run at the phase row's worst condition in part 5 (X6 below).
   * - D6
     - A replica four times denser kept the core-to-replica ratio at 16.31 to 16.23 over 0.1 to 3 uA, and the core alone spread 22% at tt against the 15% limit.
     - Blocks ``gm_flatness`` at nominal conditions.
     - The density lever is removed. Core and replica are identical units at one L, and flatness comes from weak inversion and from weighting gm toward the N stack. In part 1 every core device is built from four identical units in the netlist and in the layout.
     - ``make predict`` holds the core-to-replica ratio within 1% of the unit count and the N and P stack currents equal at out = vm, at 0.1 and 3 uA at every corner. The ratio misses by up to 1.4% at 125 C and 0.1 uA, listed as ``design:prediction:ratio``. The gm_sweep bench at tt/27 C and ss/-40 C/1.2 V comes with part 7, every row on the extracted netlist, and is not built yet.
   * - D7
     - Lengthening only the saturated devices moved gm from the equal-device law's 22.7 uS to 28.3, 20.7 and 16.7 uS.
     - Blocks the prediction requirement. The ``slope_factor_one`` fault would be judged against the wrong law.
     - The laws take each device's specific current and VT from the tables at its own L, giving ``gm = (Iq/(n UT)) It/(It + Is)`` with the input on the saturated device. In the part 1 netlist the saturated devices MN2 and MP2 take the input.
     - ``make predict`` compares the law with ngspice for an N stack of 4/0.5 um under 4/1 um, within 5%. It misses by up to 8.8% at -40 C, listed as ``design:prediction:gm_stack``.
   * - D8
     - At tt, 27 C, Ibias 1 uA vrep was 0.823 V at 1.2 V and 0.919 V at 1.8 V with the P wells at vdd, against 0.732 V at both with the wells at vrep.
     - Degrades headroom, gain and drift margins, and puts a few percent of error into n and gm.
     - Every P stack's n-well is tied to its top node, and the tables carry a VSB axis. In part 1 the body terminals of MP1 and MP2 are on vpos in ``netlist/transconductor.spice``, and the layout ties their n-well to vpos.
     - The lvs check of signoff compares the extracted transconductor layout with that netlist, which covers the well tie in part 1. The device tables of part 2 carry VSB of 0, 0.1 and 0.2 V (doc/devices.md), and tests/test_devices.py compares them at VSB 0.2 V with a second simulation at tt, ss and ff. ``make predict`` holds the predicted vrep within 20 mV of ngspice at every corner (worst 6.6 mV). Its replica is fed by an ideal source, so the supply does not enter it; MP9 is built in part 4 and stands on the lead structure's attempt bench in part 5.
   * - D9
     - The locked table implies about 738 runs, and 4.5 s of model loading each makes 55 CPU-minutes (28 minutes on 2 cores) before tables, DRC, LVS, extraction and the tests.
     - Erodes the 60-minute CI margin.
     - The plan carries a CI time table. The offset bench is one operating point with an ideal servo, and the MP9 fault rebuilds only sizing, netlist and layout.
     - Part 1 times ``make check`` pinned to two cores (``taskset -c 0,1``) and keeps the record in doc/ci_time.md. The timing is repeated whenever the run count grows.

A second review raised three cases about the bias generator, which the plan took in as R1 to R3 (*Design review of the gm_cell plan*, section Second review).
The bias generator's first step, the vpos path, is part 4 and is built on the schematic (doc/bias_generator.md), and part 6 re-draws it for the shared vpos of attempt 5. Each case stands as a rule of the plan, as a row of signoff/gm_cell.toml where it has one, and as a row of signoff/pending until gm_cell is built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 16 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After an Ibias step from 3 to 0.1 uA at ss, -40 C, vm falls by about 90 mV and the zero-biased filter pairs pull vbn and vbp after it very slowly. Every bench starts from a solved operating point, so every row passes while the block sits mis-biased.
     - The block is mis-biased for seconds to minutes after power-up or retuning at cold corners.
     - The filters stay sized to filter at every corner, and a bypass closed by input settle for at least 300 us takes the fast path. The own row ``bias_settle`` holds vbn and vbp within 1 mV of vm and vpos within 1 mV of its final value by 1 ms, with gmin of 1e-18 S or less.
     - A single-filter transient at ss, -40 C (doc/studies/filter_settle.sp: 1/4 um pfet_01v8_lvt pair, 2 pF, 90 mV step, ideal vm) took 9.0 s to come within 1 mV with gmin 1e-18 S and 2.9 s with the default 1e-12 S, so the case holds against the 1 ms limit and gmin moves the figure threefold. The filter's conductance at zero bias in the same study (7.4e-13 S) came from the junctions of vbn toward the n-well (3.65e-13 S each) and not from the channels (3.0e-15 S each), although the deck gives no diffusion areas. That junction term is larger at ss, -40 C than at ff, 125 C (2.1e-13 S), its source in the model is not found yet, and an estimate from the channels' conductance alone gives about 1500 s, as in the review. The bias_settle bench comes with part 6 and is not built yet.
   * - R2
     - The supply, gm_sweep and offset benches are DC and the integrator bench is AC, so a vpos loop that rings or oscillates passes every row.
     - The cell can oscillate on vpos with every binding row met.
     - The tool computes the vpos loop before layout and prints a loop-break figure of the schematic beside it. The own row ``vpos_step`` holds the overshoot of vpos after 10% Ibias steps toward the middle of the range to 25% at every corner, on the extracted cell.
     - ``make generator`` (benches/bias_generator/vpos_step.sp at every condition, settle low and high, and loop_break.sp at both loops' gates) gives an overshoot of at most 0.0013% and least margins of 63.7 deg (vpos loop) and 68.7 deg (replica loop), and ``altogm size`` prints the tool's loop figures beside them (doc/bias_generator.md, at b8f242b). The own row is judged on the extracted cell, which comes with gm_cell.
   * - R3
     - A follower on 0.35 uA can't hold |Z_vpos| at 0.035/gs at the unity-gain frequency, because the core's own pole on vpos limits the crossover.
     - Blocks ``phase_at_ugf``.
     - vpos carries a decoupling capacitor that makes it the loop's dominant pole, sized from the phase budget at the final P share of gm, with MP7 at L of 1 um or more and a driver that swings close to vss.
     - vpos carries five 40 x 40 um cap_mim_m3_1 units (16 pF against the 12.8 pF the phase budget asks). benches/bias_generator/integrator.sp gives abs(Z_vpos(f_u)) of 5.1 to 6.5 kohm, capacitive, and a lead of +0.41 to +0.47 deg against an ideal vpos, and tests/test_generator.py holds the tool's open-loop vpos pole and crossover to an AC run of the schematic (doc/bias_generator.md).
   * - R4
     - A 10 us settle pulse leaves 2.4 mV on vbn at ss, -40 C after a step to 0.1 uA.
     - The error stays for minutes.
     - A 300 us pulse, a bypass of about 10 um, and bias_settle also holds vpos within 1 mV.
     - Part 6 (the filters and their bypass). Not built yet.
   * - R5
     - A driver gain of 10 takes the 100 pF loop's margin from 75 to about 34 deg.
     - vpos rings, and the overshoot passes 25%.
     - Both loop amplifiers are Miller-compensated two-stage amplifiers that cross over below the vpos node's own pole, so the capacitor alone sets abs(Z_vpos(f_u)).
     - loop_break.sp at 0.1, 1 and 3 uA, ss, -40 C and ff, 125 C, 1.2 and 1.8 V: least margins 63.7 and 68.7 deg, beside the tool's 73.8 and 75.7 deg (doc/bias_generator.md, at b8f242b).
   * - R6
     - Two integrators on one vpos couple at -37 dB at f_u.
     - Caps the next release's elliptic stopband.
     - In a filter each transconductor gets its own vpos, capacitor and MP7.
     - The next release.
   * - R7
     - A step at an end of the range puts the follower out of its range and shows no overshoot.
     - vpos_step would measure nothing.
     - The steps go toward the middle (0.1 to 0.11, 1 to 1.1, 3 to 2.7 uA).
     - vpos_step.sp runs those three steps at every condition (doc/bias_generator.md).
   * - R8
     - MP9 with 0.1 V across it at ss, -40 C, 1.2 V gave 5.7 to 6.5% less current than at 0.6 V.
     - MP9 alone takes the drift budget.
     - MP9 sits at the reference's vm, 0.6 V or more under vdd, and is cascoded by a composite upper unit. The tool prints its drift at its real drain voltage.
     - The supply bench at all 27 conditions (the D1 sweep): MP9's current rises 0.67 to 0.91% from 1.2 to 1.8 V, of which 0.17 to 0.29% is MP8's own, against its 3% budget. The tool's MP9 figure (0.05 to 0.14%) lies 4 to 10 times under the bench's, a listed miss (doc/bias_generator.md).

The window after three attempts and the review of attempt 4's plan raised W1 to W11 (*Design review of the gm_cell plan*, sections The window after three attempts and Review of attempt 4's plan).
W1 to W5, W7 and W8 belong to attempt 4 of the window (doc/window.md), and W6 and W9 to W11 to the bias generator, whose first step is part 4 (doc/bias_generator.md) and whose re-drawing is part 6.

.. list-table::
   :header-rows: 1
   :widths: 6 26 16 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The uncascoded stacks reach 34.3 dB at best with a spread of 13% or less, and 40 dB with 18% at best.
     - gm_flatness can't be met by resizing the plain stacks.
     - Attempt 4 with cascoded stacks.
     - ``make attempts`` runs attempt 4 (``cascode``) on the attempt bench over all 27 conditions, recorded in doc/window.md. tests/test_cascode.py holds the cascoded stack's gain above three times the plain stack's at tt/27 C, ss/-40 C and ff/125 C.
   * - W2
     - At ff, 125 C the P stack of the study had 0.25 V for three devices with the well law held at -0.2 V, and 35.2 dB.
     - Blocks ``dc_gain`` at ff/125 C for the cascoded stacks.
     - The search tries the cascode of each stack (L of 0.35 and 1 um, W of its saturated device, gate 3 to 6 UT from vm) under the nine well laws, reverse bias at 125 C up to 0.6 V, with widths to 256 um a unit.
     - ``altogm size --structure cascode`` in ``make attempts``. tests/test_cascode.py holds the cascode's choice (gain and pole ratio, both orders, just past the ratio), the gate law's effect on the saturated device's VDS and the reverse well's added P stack voltage. The gain at ff, 1.2 V, 125 C on the attempt bench is in doc/window.md.
   * - W3
     - Two flat sizings that the tool put near 12% measured 21.3 and 23.6% on the attempt bench.
     - The search ranks by a wrong spread.
     - MP9 is cascoded, and the tool's spread and phase are compared with the bench at the chosen sizing and at two sizings that differ from it in the N stack's L.
     - ``make agree`` (altogm/agreement.py, tests/test_agreement.py) prints each difference. Misses stand as ``design:prediction`` rows in signoff/pending.
   * - W4
     - MP10 at attempt 3's size leaks 17 to 24 nA against the replica's 25 nA at ff, 125 C, 0.1 uA, and MP7 30 to 37 nA against the core's 110 nA.
     - The loops would have to hold the gates within millivolts of vdd, and the replica would carry up to 1.75 times its share.
     - In the cascode structure MP7 and MP10 are chosen from L of 1 to 4 um for the least drop among those whose table leakage at ff, 125 C, VDS 1.6 V stays under a tenth of their least current. The record's leakage is an ngspice run at the replica's vrep.
     - In the chosen structure's 14 mV of room MP7 (20/4 um) leaks 16.2 nA and MP10 (10/8 um) 3.15 nA off at ff, 125 C, 1.8 V against 10 and 2.5 nA, a listed miss: no L of 1 to 8 um gives the on-to-off ratio of 300 that the rule needs there. The loop amplifiers have a gain stage ahead of the pass devices' gates, and the power-up runs end with vm within 0.35 mV of vmref at ff, 125 C (doc/bias_generator.md).
   * - W5
     - A cascode in the replica alone moved the replica-to-reference ratio to 0.913 at ff, 125 C, 0.1 uA.
     - 4.6 points of spread that an ideal bias does not show.
     - The reference is a complete N unit, MN11, MN12 and the cascode MN15 with its gate on vcn.
     - The attempt bench holds the reference as built (tests/test_attempt.py checks its connections), and its spread is in doc/window.md.
   * - W6
     - A complementary follower input hands over between 1.2 and 1.8 V at ss, -40 C, 1 uA.
     - The loop's gm doubles and the follower's offset steps, about 5% of the P current per millivolt.
     - A constant-gm rail-to-rail input or a level-shifted single pair, margins at both supplies, and the drift share on the mismatch samples.
     - The follower's input is one NMOS pair behind two NMOS level shifters, with no handover. The loop-break margin is held at 1.2 and 1.8 V, and follower_drift.sp gives the follower's drift share on 30 fixed-seed samples at ss and tt, -40 C: at most 0.053% against 1% (doc/bias_generator.md, at b8f242b).
   * - W7
     - The cascode gate bias and MP9's cascode bias take the supply to the 2.2 uA limit.
     - No margin on ``supply_current``.
     - Budget lines of Ibias/16 for the cascode gate bias and Ibias/32 for MP9's cascode and MN10's gate, and a half-width N reference at Ibias/8 where the total passes 2.2 uA.
     - ``sizing.supply_branches`` carries both lines (tests/test_cascode.py holds the total of 2.0625 uA at 1 uA), and the attempt bench adds every budget line it does not simulate (tests/test_attempt.py). The supply figure of attempt 4 is in doc/window.md.
   * - W8
     - The forward well bias at ss, -40 C must stay between about 0.2 and 0.6 V over the whole Ibias range, and a source built from Ibias moves it by +0.12 and -0.25 V.
     - vrep passes the supply, or the wells conduct.
     - The well law's forward bias at -40 C is one of 0.3, 0.4 and 0.5 V, held at every Ibias on the bench. F(T, Ibias) of a real source comes with the n-well driver.
     - The attempt bench prints the greatest well current at each temperature (doc/window.md). The n-well driver's F at the three temperatures and at 0.1 and 3 uA, and bias_settle, come with part 6. Not built yet.
   * - W9
     - Closing the settle bypasses moves the replica loop's lower pole from about 200 kHz to 30 kHz at ss, -40 C, 0.1 uA.
     - A ringing loop while settle is high leaves an error the filters keep for minutes.
     - The replica loop has the vpos loop's margin rule in both states of settle.
     - loop_break.sp runs the replica loop with the two 2 pF filter capacitors on vm (settle high) and without: least margin 68.7 deg with settle high, and vpos_step.sp runs every step in both states (doc/bias_generator.md, at b8f242b).
   * - W10
     - The input P device's gate-body capacitance drives vnw to about a third of vin above the n-well driver's corner.
     - gm at f_u about 12% high and a lead doublet of about 1.5 degrees at a P share of 0.25.
     - vnw is decoupled to vpos by about 1.5 pF, outside the area row.
     - Part 6, the integrator bench with the real n-well driver against an ideal vnw. Not built yet.
   * - W11
     - Without vnw the vpos-path step's vrep at ss, -40 C, 3 uA is 1.228 V, and its supply figure lacks 0.094 uA of unbuilt branches.
     - The step can't run or under-reads the supply.
     - The step's bench drives vnw, vcn and vcp from sources that follow the plan's laws and adds the budgets of the unbuilt branches.
     - benches/bias_generator/circuit.spice drives vnw from a law source at vrep less the record's forward bias and vbn, vbp at vm, and draws the n-well driver's Ibias/32 from vdd. The supply bench prints that budget line beside the simulated branches (doc/bias_generator.md).

Attempt 4's results, runs of the first generator step apart from the project and the review of attempt 5's plan raised X1 to X11 (*Design review of the gm_cell plan*, sections Attempt 4 and the first generator step, run apart from the project, and Review of attempt 5's plan).
X1 to X3, X6 and X7 belong to attempt 5, part 5 (doc/window.md), X4, X5, X8 and X10 to the bias generator's re-drawing in part 6, and X9 and X11 to the CI time table (doc/ci_time.md).

.. list-table::
   :header-rows: 1
   :widths: 6 26 16 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Attempt 4's bench held MP9's cascode 0.35 V under MP8's gate, and at ss and tt, 1.2 V, 3 uA the reference was 2 to 3.4% short.
     - The replica misses its 2% share rule at 1.2 V.
     - Composite MP8 and MP9, as in the generator, on the attempt bench.
     - The lead structure's attempt bench runs the composite mirrors as kit devices from an ideal Ibias. At attempt 5's pick it works at all 27 conditions, the replica 0.5% short at its tightest (ss, 1.2 V, -40 C, 3 uA, 32 mV of room), ``make attempt-lead`` at b1d54f4. tests/test_attempt.py holds the works rule just past 98% and 5 mV.
   * - X2
     - The cascode node's pole lags the integrator by 3 to 4 degrees at f_u (-4.23 degrees at ff, -40 C, 1 uA for attempt 4's study sizing).
     - Blocks ``phase_at_ugf``.
     - A lead capacitor on a degeneration node of every core unit, searched by the tool, which now counts the cascode node's source-to-gate charge.
     - Attempt 5's pick carries 4 x 4 um on pa and lies at -89.54 degrees at worst on the attempt bench with vpos simulated (ff, 1.2 V, 125 C), and its error at 0.1 and 3 uA is printed (+4.5 and -1.9 degrees at worst). ``make agree-lead`` holds the tool's phase against the bench at three sizings and misses by up to 1.11 degrees, a row of signoff/pending. tests/test_lead.py holds the parts' signs and sum.
   * - X3
     - The follower's offset reached the input at 1.16 to 1.28 mV per mV with cascodes, and the study's offset came to 11.5 to 12.0 mV.
     - Blocks ``offset_3sigma``.
     - The core shares the replica's regulated top, and the tool's offset is held to a Monte Carlo within 15%.
     - ``make offset`` at b1d54f4: 200 samples at tt, 27 C and 100 each at ss, -40 C and ff, 125 C give 7.36 mV at worst, 7.66 mV with the filters' budget, and the tool's 3 sigma lies 4 to 9% above the bench's. tests/test_offset.py holds the statistics, the servo against a sweep, and the 15% limit.
   * - X4
     - A 1 us supply step from 1.2 to 1.8 V threw vpos by 714 mV at tt, 27 C, 1 uA, and vpos took up to 1.8 ms to settle.
     - Breaks ``bias_settle``.
     - MP10's driver referenced to vdd; bias_settle includes vdd steps both ways.
     - Part 6, the re-drawn driver and the bias_settle bench. Not built yet.
   * - X5
     - An Ibias step from 3 to 0.1 uA took vpos 1.54 to 2.15 ms to settle, and a hot power-up overshot vpos to 1.11 V for about 1.3 ms.
     - Breaks ``bias_settle``.
     - The driver's bias and slewing are designed against these events.
     - Part 6, the bias_settle bench at every condition. Not built yet.
   * - X6
     - Halving the load doubles f_u, so a centred design moves only by the doubled difference of lag and lead.
     - The half_integrator_cap fault may survive.
     - None in the design, which is never de-tuned to catch a fault.
     - ``make half-cap`` at b1d54f4 on attempt 5's pick: the phase at ff, 1.2 V, 125 C moves from -89.54 to -90.68 degrees, and the row does not catch it. It stays on signoff/pending with its shift.
   * - X7
     - The first generator step's reference was 2.5% high at ff, 1.8 V, 125 C, 0.1 uA.
     - The replica misses its 2% share rule at the hot end.
     - The cause is the composite diode: its upper unit sits at its own VSG, two UT, while MP9's is saturated, so the upper unit's DIBL and the lower unit's 3.5 UT set MP9's error. Attempt 5 sizes the P units 1/12 um under 16/8 um.
     - doc/studies/composite_mirror_ff125.sp and composite_mirror_ss_m40.sp give +2.46 and +3.03% for the generator's units and +0.88 and +1.23% for attempt 5's, at 1.2 and 1.8 V. On the attempt bench at the pick MP9 lies at most 1.26% over Ibias/4 at 0.1 uA over all 27 conditions (``make attempt-lead`` at b1d54f4).
   * - X8
     - 20 pF from each pass gate to vdd still left a 691 mV jump, because the Miller capacitor returns to a node tied to vss.
     - Breaks ``bias_settle``.
     - MP10's gate follows vdd by construction.
     - Part 6, bias_settle's vdd steps at every corner and temperature. Not built yet.
   * - X9
     - About 1000 signoff runs at 5.8 CPU-seconds each take 49 minutes on two cores, on top of about 20 minutes for the rest of CI.
     - Erodes the 60-minute CI limit.
     - The plan's CI table is priced at the measured rate, and a block's schematic benches leave ``make check`` once signoff judges the same figure on its extracted netlist.
     - doc/ci_time.md keeps ``make check`` timed pinned to two cores at each growth of the run count.
   * - X10
     - With vnw at vpos less F, ss, 125 C, 3 uA asks 1.34 V with F = -0.4 V, above a 1.2 V supply.
     - Minor at these sizes.
     - The tool clips F at vdd less the driver's drop at 1.2 V.
     - Part 6, with the n-well driver. Not built yet; the attempt bench's ideal vnw is not clipped.
   * - X11
     - The CI table counted vpos_step in one settle state and bias_settle with three events.
     - Minor.
     - The table was updated with X9.
     - doc/ci_time.md.
