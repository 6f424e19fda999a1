# The design window

The review's schematic map found no sizing of the letter's core that holds the headroom at ss, -40 C, 1.2 V, 3 uA, 40 dB of DC gain at ff, 125 C and a gm/Ibias spread of 15% at once (design_review.rst, D4 revisited). We made five attempts at closing that window, each a change of structure and not a resizing alone. Each was sized by `altogm size --structure NAME` and then checked on the schematic by `altogm attempt` at tt, ss and ff, -40, 27 and 125 C, 1.2, 1.5 and 1.8 V, with nine values of Ibias from 0.1 to 3 uA. `make attempts` runs the first four into build/window/, with a plot of gm/Ibias at every condition in build/window/NAME.png, and `make rank pick` the fifth, whose pick the bench makes among the tool's ranked sizings.

Every figure in this note is from `make attempts` at 3cb2bbf on 2026-12-23, and the chosen point's from `make attempt` and `make predict` at the same commit, except the supply current and MP9's current. Those are from `make attempts` and `make attempt` at 0783c59, where the bench's leakage probes left vdd and MP9's current was first printed, and every other figure of that run is the same as at 3cb2bbf. Attempt 4 was sized by `altogm size --structure cascode` at 0334a6e and checked by `altogm attempt` and `altogm predict` at 3f7ddb5, with the code that `make attempts` runs at 3f7ddb5 (the sizing did not change between the two), and its study with the offset at its limit was made the same way in build/window/cascode_offset. Attempt 5 was ranked by `make rank` at 34c19db and picked on the bench by `make pick` with the same code, and its pick's own figures are from `make half-cap` (with `make attempt-lead`), `make offset` and `make agree-lead` at b1d54f4. The committed design/gm_cell.toml, the netlist, the schematic and the transconductor layout are still built from attempt 3, the body-biased structure, until part 6 carries attempt 5's pick through.

## The attempt bench

The bench holds the transconductor's netlist as the record builds it and, around it, the parts of the bias generator that set its room under vdd:

| part | in the bench |
|---|---|
| MP8 and MP9 | the kit's devices at the record's size, MP8 fed Ibias/8 by an ideal sink (MN9 and its cascode are not designed) |
| replica | MN3, MN4, MP3 and MP4, one unit of each core device, its n-well as the structure puts it |
| reference diode (attempts 2 and 3) | MN11 and MN12, one unit of MN1 and MN2, fed by MP9 |
| MP10 (attempts 2 and 3) | the kit's device, its gate driven by an ideal amplifier (gain 1000, output held between vss and vdd) that sets the replica's vm to the reference's |
| MP7 | the kit's device, its gate driven by an ideal amplifier that sets vpos to vrep, held between the structure's floor (0.15 V for the letter, vss otherwise) and vdd |
| bias filters, n-well driver | ideal buffers: vbn = vbp = vm, vnw = vrep less the record's forward bias |
| loads | one core on MP7 driven at its input with its output held at vm, one driven at its output, and the integrator (2 pF to ground, held at vm through 1 GH) on an ideal copy of vpos |

vpos is ideal for AC, so the vpos part of the phase is the record's budget of +1 degree, which the vpos capacitor is sized to give. The bench counts a condition as working when, at Ibias 3 uA, the replica carries at least 98% of its share and vpos lies within 5 mV of vrep. The supply current is the simulated current from vdd plus the budgets of the parts that are not designed (the follower's tail, the replica loop's amplifier and the n-well driver). The off-state probes of MP7 and MP10 (ML7 and ML10, with their gates at vdd and their drains at vrep) draw from a supply of their own, and the bench prints their current apart. Until 0783c59 they sat on vdd and added 36 to 54 nA to the figure at ff, 1.8 V, 125 C. The supply drift is the unity-gain frequency's spread over the three supplies at Ibias 1 uA, and MP9's own current is printed at 1.2 and 1.8 V beside it. The drift covers MP9 and the core only, since MN9, the follower and the loops are ideal, and the plan's 0.5% for MN9 and 1% for the follower come on top of it. The stacks' part of the phase is read twice, as the integrator's error less atan(1/A0) and as the phase of the held core's current at the same frequency, and the two agree within 0.1 degree at all 27 conditions (tests/test_attempt.py).

## The sizing's priority

The search evaluates 735 candidates of each stack at all nine corners and temperatures (and, in attempt 3, under nine n-well laws) and picks by the plan's priority. First the block must work at every corner up to Ibias 3 uA, then dc_gain, then gm_flatness. We place phase_at_ugf beside dc_gain, because both set the filter's Q and frequency tuning corrects neither, and offset_3sigma ahead of gm_flatness, because the tuning loop absorbs a gm/Ibias that is not flat but nothing absorbs an offset. Each row is taken at its target with the tool's margin where some sizing reaches it (phase within 2 degrees, offset 8 mV, spread 13%), else at its limit, else at the best figure within a tie band. The search also leaves out N triode devices whose fitted gate and body couplings differ by more than 20% (n/n_body over 1.2) at any corner. At 1.36 (MN1 of 4/4 um at ss, -40 C) the law put the triode device's conductance 62% above ngspice and the transconductor's gm 28% above it.

## Attempt 1: the letter's structure

MP9 (two units of 80/8 um) feeds the replica from vdd, and MP7 (5/1 um) follows vrep with its gate driven down to 0.15 V. The room under vrep is MP9's, 0.148 V, at which its current falls 5% short.

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.052 V + 0.148 V of room, 0 mV to spare | 1.055 V; 149 mV of room, where MP9 gives the replica 3.9% too little | ss, 1.2 V, -40 C: fails |
| works | | 26 of 27 conditions | fails at ss, 1.2 V, -40 C |
| dc_gain | 7.0 dB | 9.6 dB | ff, 1.2 V, 125 C |
| gm_flatness | 33.0% | 192% | ff, 1.8 V, 125 C |
| P share of gm | 0.53 | 0.54 | ss, 1.8 V, 125 C |
| supply_current | 1.75 uA | 1.91 uA (1.53 simulated) | ff, 1.8 V, 125 C |
| phase_at_ugf | -109 deg | -109.0 deg: finite gain +2.16, stacks -22.16, vpos +1.00 | ff, 1.8 V, -40 C |
| ugf_supply_drift | 6.03% | 4.98% from MP9 and the core | ss, -40 C |
| offset_3sigma | 10.9 mV | not simulated | |

Sized MN1 64/2, MN2 64/4, MP1 32/0.35 and MP2 8/0.5 um, four units each. With 0.148 V taken by MP9, only 4534 of 540225 sizings hold the headroom, and the best of them reaches 7.5 dB. At ff, 125 C the lvt pfet's threshold is near zero, so the P composite diode collapses to 54 mV and its saturated device is in triode. The N-weighted sizings are in the search, but they collapse the P stack further, so the priority settles at a P share of 0.53 (0.54 on the schematic). The schematic shows two faults of the plan's bias generator as well. At ss, -40 C, 1.2 V, 3 uA MP9 runs out of room. At ff, 125 C, Ibias 0.1 uA an 80/8 um pfet passes more than MP8's 12.5 nA at VSG = 0, so MP8's diode falls into triode and MP9 gives the replica 2.6 times its share, which is the 192% spread. The long input devices (MN2 of 4 um) lag by 22 degrees at f_u.

## Attempt 2: a replica-regulated vpos

No mirror device sits between vdd and vrep. MP9 (now two units of 4/8 um) feeds a reference composite diode, MN11 and MN12, and a loop drives the replica's pass device MP10 (1.25/1 um) until the replica's vm equals the reference's. MP7 (5/1 um) and MP10 are driven to their full gate drive, so each needs only 15 mV at ss, -40 C, 3 uA. MP9 has 0.6 V or more of room under the reference's vm, which lets its unit shrink to 4/8 um and keeps MP8's VSG at 0.13 V at ff, 125 C, 0.1 uA. The replica's own branch through MP10 adds Ibias/4 to the supply, which the follower's tail pays for by going from 3/8 to 2/8 of Ibias, since the vpos capacitor and not the follower's current sets |Z_vpos| at f_u (R3).

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.183 V + 0.015 V of room, 2 mV to spare | 1.179 V; 25 mV of room, the replica 1.3% short, MP7's gate at 0.211 V and MP10's at 0.195 V | ss, 1.2 V, -40 C |
| works | | 27 of 27 conditions | |
| dc_gain | 32.1 dB | 35.5 dB | ff, 1.2 V, 125 C |
| gm_flatness | 33.2% | 40.6% | ff, 1.8 V, 125 C |
| P share of gm | 0.53 | 0.54 | ss, 1.8 V, -40 C |
| supply_current | 1.94 uA | 2.03 uA (1.72 simulated) | ff, 1.8 V, 125 C |
| phase_at_ugf | -114 deg | -113.2 deg: finite gain +0.95, stacks -25.17, vpos +1.00 | ff, 1.8 V, 125 C |
| ugf_supply_drift | 3.35% | 4.08% from MP9 and the core | ss, -40 C |
| offset_3sigma | 5.48 mV | not simulated | |

Sized MN1 64/2, MN2 64/4, MP1 64/0.35 and MP2 16/4 um. The room under vrep falls from 148 to 15 mV, and the sizings that hold the headroom grow from 4534 to 41874. The P stack at ff, 125 C now has 0.18 V, and the gain there rises from 7 to 32 dB (35.5 dB on the schematic), still short of 40 dB. The priority again takes the greatest gain, with long input devices whose drain charge makes the stacks lag by 25 degrees. Within 3 degrees of phase the best gain is 28 dB. The cost is at the other end of the range. The follower must now take vrep from 0.20 V (ff, 125 C, 0.1 uA) to 1.18 V (ss, -40 C, 3 uA), within 20 mV of vdd, so its input stage must reach both rails. Its output must pull MP7's gate to 0.21 V at ss, -40 C and hold it within 70 mV of vdd at ff, 125 C, 0.1 uA. There MP7 off leaks 30.6 nA at 1.2 V and 36.7 nA at 1.8 V, and MP10 17.6 to 20.6 nA, against the core's 110 to 116 nA. That is 28 to 32% of the least core current, inside the 50% that MP7 may take.

## Attempt 3: forward body bias of the P stacks at cold

The structure of attempt 2, with the n-wells of the core's P stack and of the replica's MP3 and MP4 on a new net, vnw, held below vrep by a bias that falls with temperature. Forward bias at -40 C lowers the pfet's threshold where the headroom is tight, and reverse bias at 125 C raises it where the P diode collapses. The search tries forward bias of 0.3, 0.4 and 0.5 V at -40 C against reverse bias of 0.2, 0.4 and 0.6 V at 125 C, with the straight line between them at 27 C on the tables' 0.1 V step, and fits each device's law at its own well bias. It chose 0.5 V forward at -40 C, 0.2 V forward at 27 C and 0.2 V reverse at 125 C.

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.179 V + 0.015 V of room, 6 mV to spare | 1.188 V; 16 mV of room, the replica 1.5% short, MP7's gate at 0.105 V and MP10's at 0.066 V | ss, 1.2 V, -40 C |
| works | | 27 of 27 conditions | |
| dc_gain | 40.5 dB | 41.6 dB | ff, 1.2 V, 125 C |
| gm_flatness | 44.9% | 46.5% | ff, 1.8 V, 27 C |
| P share of gm | 0.10 | 0.10 | ff, 1.8 V, 125 C |
| supply_current | 1.97 uA | 2.05 uA (1.71 simulated) | ff, 1.8 V, 125 C |
| phase_at_ugf | -91.3 deg | -91.0 deg: finite gain +0.47, stacks -2.47, vpos +1.00 | ff, 1.8 V, 125 C |
| ugf_supply_drift | 3.35% | 3.33% from MP9 and the core | ss, -40 C |
| offset_3sigma | 7.72 mV | not simulated | |

| temperature | forward bias | greatest well current |
|---|---|---|
| -40 C | +0.5 V | 22.7 pA out of the wells (ff, 1.8 V) |
| 27 C | +0.2 V | 5.6 pA out of the wells (ff, 1.2 V) |
| 125 C | -0.2 V | 102 pA into the wells (ss, 1.8 V), the reverse leakage |

Sized MN1 32/0.35, MN2 4/4, MP1 8/4 and MP2 64/4 um. The well bias takes the P stack's spread over the corners in from both ends. At 125 C the reverse bias gives the P stack 0.29 V at ff, 1 uA. At -40 C the forward bias keeps vrep at 1.179 V at ss, 3 uA with stacks that a plain well would put above vdd. The sizings that hold the headroom grow to 944619 of 4862025, and 40 dB is reached with the phase inside 2 degrees. That frees the priority to weight gm toward the N stack (P share 0.10) with short, narrow input devices whose charge lags only 2.5 degrees. gm_flatness is what is left. With 40 dB and the phase inside 3 degrees the tool's least spread is 30.8%, and the chosen sizing's is 46.5% on the schematic, because the narrow input device MN2 sits in moderate inversion at 3 uA. With the headroom alone the tool finds sizings down to 9.1%, but none of them with the gain.

The other lever of this attempt, a negative conductance at out tuned from a replica as the VHF letter tunes its transconductor's output resistance ("CMOS VHF transconductance-C lowpass filter", section Q tuning), was not tried. It acts on the gain, which the body bias already meets, and does nothing for the fall of gm/ID with current, which is what holds the spread. It would also add a tuning loop and a gain that depends on the mismatch between the cancelling conductance and the output conductance.

## Attempt 4: cascoded stacks

The structure of attempt 3 with a cascode in each stack between the saturated device and out (MN13 under out in the N stack, MP11 over it in the P stack). Their gates sit on new ports, vcn at vm plus a UT and vcp at vm less b UT, a law in proportion to absolute temperature that a weak-inversion pair at a fixed density ratio can make. The replica carries the same cascodes (MN14, MP12), and the reference is a complete N unit, MN11, MN12 and MN15 with its gate on vcn (W5). MP9 feeds the reference through its cascode MP13, whose gate the bench holds 0.35 V under MP8's gate and never below vss. MP7 and MP10 are chosen for the least drop among devices of L from 1 to 4 um whose table leakage at ff, 125 C stays under a tenth of their least current (W4). The search tries each stack candidate, now with widths to 256 um a unit (1215 a stack), with a cascode of its saturated device's width at L of 0.35 or 1 um and a gate law of 3 to 6 UT. It keeps for each stack the cascode with the greatest least gain whose source pole lies at least 100 times above the stack's own gm over the load, and then searches the pairs under the nine well laws by the same priority. The tool's cascode takes the saturated device's VDS from its source node, which the law solves in turn with the diode's top, since the saturated device loses DIBL as the cascode takes its VDS.

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.146 V + 0.036 V of room, 18 mV to spare | 1.149 V; 54 mV of room, MP7's gate at 0.172 V and MP10's at 0.158 V | ss, 1.2 V, -40 C |
| works | | 22 of 27 conditions | fails at ss and tt, 1.2 V, where the replica is 2.2 to 3.2% short at 3 uA |
| dc_gain | 45.9 dB | 50.8 dB | ff, 1.2 V, 125 C |
| gm_flatness | 22.8% | 19.2% | ff, 1.8 V, -40 C |
| P share of gm | 0.05 | 0.05 | ff, 1.8 V, 125 C |
| supply_current | 2.06 uA | 2.10 uA (1.66 simulated) | ff, 1.8 V, 125 C |
| phase_at_ugf | -92.6 deg | -92.68 deg: finite gain +0.03, stacks -3.71, vpos +1.00 | ff, 1.8 V, -40 C |
| ugf_supply_drift | 1.51% | 1.96% from MP9 and the core | ss, -40 C |
| offset_3sigma | 7.99 mV | not simulated | |
| output_range (stretch) | 27.3% (0.492 V wide) | not simulated | ff, 1.8 V, 125 C (tool) |

Sized MN1 128/0.5, MN2 16/1, MP1 8/4 and MP2 128/4 um with the cascodes MN13 16/0.35 um at vcn = vm + 6 UT and MP11 128/1 um at vcp = vm - 3 UT (121 and 60 mV at -40 C, 155 and 78 mV at 27 C, 206 and 103 mV at 125 C). The well law is +0.4, +0.1 and -0.4 V at -40, 27 and 125 C, and the well current is at most 20 pA out of the wells at -40 C and 304 pA of reverse leakage at 125 C. MP7 is 8/4 um and MP10 2/4 um. Off at ff, 125 C, 1.8 V MP7 leaks 6.5 nA against its 10 nA limit, and MP10 2.63 nA against 2.5 nA, which misses by 5% (the table put it at 1.88 nA at VDS 1.6 V). The bench gives 6.1 to 6.5 nA and 2.5 to 2.6 nA.

The cascodes lift the gain at ff, 125 C from 41.6 to 50.8 dB and take the sizings that hold the headroom to 1420218 of 13286025. With 40 dB and the phase within 3 degrees, the tool's least spread is 8.7%. The priority still holds the offset at its 8 mV target before flatness, and the flattest sizings with the gain and the phase lie between 8 and 10 mV, so the chosen sizing spreads 22.8% by the tool and 19.2% on the bench. The bench spread is the best of the four attempts, but it misses the 15% limit.

Two faults of the bias path are seen here first. MP9's cascode holds MP9's VSD near 0.35 V while MP8's diode has its VSG, 0.13 to 0.82 V, so at ss and tt, 1.2 V, 3 uA MP9 gives the reference 2 to 3% too little, and the bench's rule (the replica within 2% of its share) fails there although the room is 54 mV. A fixed offset under MP8's gate can't serve both ends, because MP8's VSG is 0.13 V at ff, 125 C, 0.1 uA and MP9's gate less 0.35 V is near vss at ss, -40 C, 1.2 V, 3 uA. The cascode bias of MP9 is the bias generator's to design, with MP8 cascoded alike or a longer MP8 and MP9. MP10 misses its leakage rule by 5%, because the table's leakage extrapolated past VDS 0.9 V lies 29% under ngspice at 1.47 V.

The negative conductance of the VHF letter ("CMOS VHF transconductance-C lowpass filter", section Q tuning) was not tried, because the cascodes reach 40 dB at ff, 125 C with 10.8 dB to spare on the bench.

With the offset held at its 10 mV limit in place of the 8 mV target, the same search (a study run of `altogm size --structure cascode` with that one constant changed, build/window/cascode_offset) chooses MN1 32/0.5, MN2 32/0.5, MP1 8/4 and MP2 64/4 um with MN13 32/0.35 and MP11 64/1 um, at 12.2% by the tool, 40.8 dB and 9.98 mV. Its bench figures are below.

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.157 V + 0.036 V of room, 7 mV to spare | 1.157 V; 46 mV of room | ss, 1.2 V, -40 C |
| works | | 22 of 27 conditions | fails at ss and tt, 1.2 V, the replica up to 3.4% short at 3 uA |
| dc_gain | 40.8 dB | 41.9 dB | ff, 1.2 V, 125 C |
| gm_flatness | 12.2% | 10.5% | ff, 1.8 V, 125 C |
| supply_current | 2.06 uA | 2.10 uA | ff, 1.8 V, 125 C |
| phase_at_ugf | -91.4 deg | -93.24 deg: stacks -4.27 | ff, 1.8 V, -40 C |
| ugf_supply_drift | 1.51% | 2.05% | ss, -40 C |
| offset_3sigma | 9.98 mV | not simulated | |

The well law there is +0.4, 0.0 and -0.6 V. This sizing meets gm_flatness on the schematic with 4.5 points to spare, so the row is no longer out of reach. It is not the chosen point, because it misses phase_at_ugf by 0.24 degree and the works rule at 1.2 V, and its offset of 9.98 mV by the tool leaves no margin. The tool put its phase at -91.4 degrees, 1.8 degrees short of the bench, which is where the tool's phase is least trusted (the stacks' part with the cascodes' poles).

## Attempt 5: lead capacitors on the replica's own vpos

Attempt 4's cascoded stacks met gm_flatness and dc_gain together, but its phase, its offset and its bias path were short (design_review.rst, X1 to X3). Attempt 5 (`altogm size --structure lead`) keeps the cascoded stacks and changes four things.

- Each core unit carries a lead capacitor, one cap_mim_m3_1 from a degeneration node to its stack's rail (na to vss, or pa to vpos). At f_u it bypasses the triode device's degeneration and gives lead, against the lag of the cascode node, and it touches no DC figure. The search tries both nodes with square capacitors of 4 to 14 um a side (35 to 406 fF from the kit's typical camimc and cpmimc).
- The core sits on the replica's own top, so vrep is vpos. MP10 alone feeds it, carrying the replica's Ibias/4 and the core's Ibias, and the follower, its offset and MP7 are gone.
- MP8 and MP9 are composite mirrors as in the generator, and the reference is a complete cascoded N unit.
- MP10 is the device of least drop at ss, -40 C, 1.2 V among L of 2, 4 and 8 um whose leakage off at ff, 125 C, 1.8 V, read by one ngspice run of every candidate at VDS 1.6 V, stays under a tenth of the 125 nA it carries at 0.1 uA (W4). The record's own leakage is then run at the pick's vrep.

The tool's phase now counts five parts, each printed with its sign: the finite gain, the stacks' middle nodes and gates, the cascode nodes' poles, the lead capacitor and vpos with CP (five 40 x 40 um units, 16.1 pF, as the first generator step drew it). vpos turns the P stacks' current by 1/(1 + g Z), g the four P units' diode conductance and Z the capacitor beside the replica, since the loop crosses over far below f_u. The cascode node's capacitance now holds the cascode's own source-to-gate charge as well. Without it the lead structure's stacks lagged the attempt bench by 1.5 to 2 degrees more than the tool said. The offset drops the follower's term and counts the replica unit whole, as the core's four units averaged. The phase error at Ibias 0.1 and 3 uA is printed beside the 1 uA row.

The search evaluates the DC rows of 13286025 sizings (1215 stacks of each kind under nine well laws) as attempt 4 did, and takes the phase with each of the 22 lead capacitors only for those inside dc_gain, offset_3sigma and gm_flatness (101 sizings). Each keeps the capacitor of least worst error over the nine corners and temperatures. The search then ranks twelve pairs of stacks by the priority, each pair once under its best well law, and `altogm rank` writes a record for each.

### The bench for attempt 5

The attempt bench runs the lead structure with these parts real: the composite mirrors from an ideal Ibias (MN7/MN16, MN9/MN10, MP8/MP14, MP9/MP13), the reference, the replica, MP10, CP as five kit capacitors, and the integrator's core with its lead capacitors on vpos. The loop amplifier is an ideal source of gain 1e5 behind a 1 mHz low-pass, so the operating point is the loop's and at f_u vpos sees CP alone. The n-well driver, the bias filters and the cascode gate bias are ideal, with their budgets in the supply figure (the loop amplifier Ibias/16, its folding-cascode bias Ibias/32, the stack cascode bias Ibias/16 and the n-well driver Ibias/32). A second integrator on an ideal vpos gives the vpos part of the phase as the difference of the two, and every core takes its bias from copies of vm and vrep that are quiet at AC, because the replica's vm moves at f_u where the cell's filters hold vbn and vbp still. A condition works when at 3 uA the replica carries at least 98% of its share and its vm lies within 5 mV of vmref.

### The pick

`altogm pick` runs each ranked record on the bench at all 27 conditions and takes the sizing that meets all six binding rows with the greatest least margin (each row's distance to its limit as a share of the limit, the phase's limit being its 3 degrees). The offset is the tool's there, since the bench does not draw mismatch. These are from `make rank pick` at 34c19db.

| rank | MN1, MN2, MN13 (um) | MP1, MP2, MP11 (um) | CL | spread | gain | phase, worst | least margin |
|---|---|---|---|---|---|---|---|
| 1 | 64/0.35, 32/0.5, 32/0.35 | 8/4, 32/4, 32/1 | 7 x 7 um on pa | 9.2% | 41.3 dB | -91.59 deg | +3.2% (dc_gain) |
| 2 | 64/1, 64/2, 64/0.35 | 8/4, 256/4, 256/0.35 | 12 x 12 um on pa | 15.0% | 41.8 dB | -83.69 deg | misses phase_at_ugf, gm_flatness |
| 3 | 64/1, 64/2, 64/0.35 | 8/4, 128/4, 128/0.35 | 12 x 12 um on pa | 13.3% | 41.8 dB | -84.41 deg | misses phase_at_ugf |
| 4 | 64/1, 64/2, 64/0.35 | 4/4, 64/4, 64/1 | 13 x 13 um on pa | 16.3% | 41.4 dB | -95.45 deg | misses phase_at_ugf, gm_flatness |
| 5 | 64/1, 64/2, 64/0.35 | 8/4, 64/4, 64/0.35 | 13 x 13 um on pa | 12.1% | 41.5 dB | -84.85 deg | misses phase_at_ugf |
| 6 | 32/0.35, 16/0.5, 16/0.35 | 32/4, 64/4, 64/0.35 | 7 x 7 um on pa | 12.3% | 43.2 dB | -88.99 deg | +8.0% (dc_gain) |
| 7 | 32/0.5, 32/0.5, 32/0.35 | 8/4, 32/4, 32/1 | 8 x 8 um on na | 11.6% | 42.0 dB | -91.95 deg | +4.9% (dc_gain) |
| 8 | 32/0.35, 16/0.5, 16/0.35 | 16/2, 64/4, 64/0.35 | 8 x 8 um on pa | 10.8% | 43.3 dB | -88.00 deg | +8.3% (dc_gain) |
| 9 | 32/0.35, 16/0.35, 16/0.35 | 32/4, 64/4, 64/0.35 | 7 x 7 um on pa | 11.9% | 42.6 dB | -88.62 deg | +6.4% (dc_gain) |
| 10 | 32/0.35, 16/0.35, 16/0.35 | 16/2, 64/4, 64/0.35 | 8 x 8 um on pa | 10.4% | 42.7 dB | -88.19 deg | +6.6% (dc_gain) |
| 11, the pick | 64/0.35, 16/0.5, 16/0.35 | 8/4, 64/4, 64/0.35 | 4 x 4 um on pa | 10.3% | 46.15 dB | -89.54 deg | +15.4% (dc_gain) |
| 12 | 64/0.5, 32/0.5, 32/0.35 | 8/4, 32/4, 32/1 | 7 x 7 um on pa | 11.0% | 41.3 dB | -92.01 deg | +3.2% (dc_gain) |

Every one draws 1.82 uA and drifts 1.49 to 1.56% with the loop's budget on the bench, and works at all 27 conditions. Eight of the twelve meet every row on the bench, and rank 11 does so with the most margin. The four that miss share an N stack of 64/1 under 64/2 um. For them the tool's phase error lies from 5.7 degrees under to 4.2 degrees over the bench's at single conditions, and its unity-gain frequency up to 1.63 times the bench's, so the tool's laws are off for those longer N devices (design:sizing in signoff/pending). For the eight that meet, the tool's phase lies within -1.95 to +1.58 degrees of the bench's at single conditions, and at the pick within -0.72 to -0.27 degree.

A first ranking with the cascode node's capacitance as attempt 4 counted it (`altogm rank` at 8c5f446, eight sizings, benched at af9f402) put the tool's phase about 2 degrees ahead of the bench's on its first sizing (an error of +0.52 against -1.51 degrees at tt, 1.8 V, 27 C), which led to the correction above. Attempt 4's tool figures in this note are from before it. Its pick (MN1 32/0.35, MN2 16/0.5, MP1 16/4 and MP2 64/4 um, 12.1% least margin) is not among the twelve of the corrected ranking, and the pick below has more margin.

### Attempt 5 on the bench

The pick is rank 11, `altogm size --structure lead --rank 11`, committed as design/lead.toml beside the chosen record. The bench figures are from `make half-cap` (which runs `make attempt-lead`) at b1d54f4, the tool's from the record, which `make build/design/lead.toml` rebuilds byte for byte.

| figure | tool | schematic | worst at (schematic) |
|---|---|---|---|
| vrep at 3 uA, and the room under vdd | 1.166 V + 0.022 V of room, 12 mV to spare | 1.168 V; 32 mV of room, the replica 0.5% short, MP10's gate at 0.171 V | ss, 1.2 V, -40 C (vrep at 1.8 V) |
| works | | 27 of 27 conditions | |
| dc_gain | 44.1 dB | 46.2 dB | ff, 1.2 V, 125 C |
| gm_flatness | 14.8% | 10.3% | ff, 1.8 V, -40 C |
| P share of gm | 0.08 to 0.11 | 0.10 at most | ff, 1.8 V, 125 C |
| supply_current | 1.81 uA | 1.82 uA (1.63 simulated) | ff, 1.8 V, 125 C |
| phase_at_ugf | -90.65 deg: finite gain +0.09, stacks -0.80, cascode nodes -2.86, lead capacitor +2.22, vpos +0.70 (ss, 125 C) | -89.54 deg: finite gain +0.28, the stacks with cascodes and lead capacitor -0.41, vpos +0.59 | ff, 1.2 V, 125 C |
| phase at 0.1 and 3 uA (printed, not a row) | +0.86 to +6.02 and -1.43 to -2.54 deg of error | -85.51 and -91.90 deg | ff, 1.2 V, 125 C and ff, 1.8 V, -40 C |
| ugf_supply_drift | 1.53% with the budgets of MN9 (0.5%) and the loop (1%) | 0.53%, 1.53% with the loop's 1% budget | tt, -40 C |
| MP9's current from 1.2 to 1.8 V at 1 uA | +0.00 to +0.03% | +0.50% | ff, -40 C |
| offset_3sigma | 7.90 mV | 7.36 mV on 200 Monte Carlo samples, 7.66 mV with the filters' budget | tt, 27 C |
| MP10 (32/8 um) off | 10.1 nA at ff, 125 C, 1.8 V against 12.5 nA | 9.9 to 10.1 nA against the 126 nA it carries | ff, 125 C, 0.1 uA |
| output_range (stretch) | 27.3% (0.492 V wide) | not simulated | ff, 1.8 V, 125 C (tool) |

The sizing is MN1 64/0.35, MN2 16/0.5, MP1 8/4 and MP2 64/4 um, four units each, with the cascodes MN13 16/0.35 um at vcn = vm + 6 UT and MP11 64/0.35 um at vcp = vm - 3 UT (121 and 60 mV at -40 C, 155 and 78 mV at 27 C, 206 and 103 mV at 125 C). Each unit carries a 4 x 4 um lead capacitor (34.6 fF) from pa to vpos. The well law is +0.4, +0.1 and -0.4 V at -40, 27 and 125 C, and the wells pass at most 7 pA out at -40 C and 76 pA of reverse leakage at 125 C. MP10 is 32/8 um with 22 mV of drop, the composite MP8 and MP9 are 1/12 um under 16/8 um, and the N composites 4/4 um under 64/4 um.

The pick meets all six binding rows on the schematic, so it becomes the chosen point. Its least margin is the gain's, 6.2 dB at ff, 1.2 V, 125 C. The phase at 1 uA lies within 0.46 degree of -90 at every condition, and the capacitor's lead does not follow Ibias while the lag does, so at 0.1 uA the phase leads by up to 4.5 degrees and at 3 uA lags by up to 1.9 degrees. The committed design/gm_cell.toml, its netlists, schematic and layout stay attempt 3 until part 6 carries the pick through (the schematic and layout of a cascoded record are not drawn yet, and `altogm schematic` and `altogm layout` stop on it).

### The offset on the Monte Carlo bench

`make offset` (`altogm offset`, at b1d54f4) runs the core and the replica of design/lead.toml with the kit's mismatch (the `_mm` corners, a seed for each run of 25 samples), 200 samples at tt, 27 C and 100 each at ss, -40 C and ff, 125 C. Each sample is a complete copy with its own reference, MP10, ideal loop and filters, and a servo drives its input until its output, held at vm, carries no current. It took 92 s with three runs side by side.

| condition | mean | sigma | mean -/+ 3 sigma | the tool's 3 sigma against the bench's |
|---|---|---|---|---|
| tt, 27 C (1.2 and 1.8 V) | -0.27 mV | 2.36 mV | -7.36 / +6.81 mV | 7.34 against 7.08 mV, 1.04 |
| ss, -40 C | -0.02 mV | 2.22 mV | -6.68 / +6.65 mV | 7.29 against 6.67 mV, 1.09 |
| ff, 125 C | -0.35 mV | 2.32 mV | -7.31 / +6.61 mV | 7.49 against 6.96 mV, 1.08 |

The tool's 3 sigma lies 4 to 9% above the bench's, within the 15% that the plan asks. The two supplies give the same figure within 0.01 mV, since the ideal loop leaves vdd only to MP10. On the first test record (a search over 45 stacks, tests/cases/lead_record.toml) the same bench put the tool 12 to 25% above it.

### The half_integrator_cap fault

`make half-cap` patches a copy of the tree (tests/faults/half_integrator_cap.patch halves the integrator's load) and runs it at the phase row's worst condition. At ff, 1.2 V, 125 C the phase moves from -89.54 to -90.68 degrees, a shift of -1.14 degrees, as f_u goes from 1.22 to 2.16 MHz. The row does not catch it, as X6 foresaw, and the design is not de-tuned for it.

### MP9 at the hot, low-current end

The first generator step's reference was 2.5% high at ff, 1.8 V, 125 C, 0.1 uA (X7). There MP8's diode carries 12.5 nA with 0.19 V of VSG, its upper unit sits at its own VSG, two UT, while MP9's upper unit is saturated, and the lower units have only 3.5 UT. The upper unit's DIBL then sets MP9's source 15 mV lower than MP8's, and MP9's lower unit carries more. A study of the mirror alone (doc/studies/composite_mirror_ff125.sp and composite_mirror_ss_m40.sp) gives MP9's error for four sizes of the P units:

| P units, lower under upper | ff, 125 C, 0.1 uA at 1.2 / 1.8 V | ss, -40 C, 3 uA at 1.2 / 1.8 V | MP8's VSG there |
|---|---|---|---|
| 1/8 under 4/2 um (the generator's) | +2.46 / +3.03% | -0.42 / +0.38% | 0.19 and 0.98 V |
| 1/8 under 8/8 um | +1.63 / +2.32% | -0.33 / +0.25% | 0.20 and 1.00 V |
| 1/12 under 16/8 um (attempt 5) | +0.88 / +1.23% | -0.44 / +0.17% | 0.22 and 1.05 V |
| 1/12 under 32/8 um | +0.75 / +1.00% | -0.39 / +0.16% | 0.22 and 1.04 V |

A long upper unit removes most of the DIBL, and a longer lower unit raises the VSG. Attempt 5 takes 1/12 under 16/8 um, at half the area of the widest, and on the bench MP9 lies at most 1.26% over Ibias/4 at ff, 1.8 V, 125 C, 0.1 uA, inside the 2% share rule at all 27 conditions. More VSG at the hot end costs room at the cold one, where MP8's 1.05 V leaves MN9 and MN10 0.15 V at 1.2 V.

## The chosen point

Attempt 5's pick meets all six binding rows on the schematic and is the chosen point, recorded as design/lead.toml (`make record` writes it with `altogm size --structure lead --rank 11`). Part 6 carries it into design/gm_cell.toml, the transconductor's netlist, schematic and layout, and re-draws the bias generator for the shared vpos. Until then the committed design/gm_cell.toml, from which the netlists, schematics and layout are built, stays attempt 3.

| row | attempt 5's pick on the schematic | limit | attempt 3 (design/gm_cell.toml) |
|---|---|---|---|
| supply_current | 1.82 uA, of which 0.19 uA are budgets | 2.2 uA | 2.05 uA, of which 0.34 uA are budgets |
| dc_gain | 46.2 dB | 40 dB | 41.6 dB |
| phase_at_ugf | -89.54 deg with vpos simulated | -93 to -87 deg | -91.0 deg with the vpos capacitor's budgeted +1.00 |
| ugf_supply_drift | 0.53% from the mirrors, MP10 and the core, 1.53% with the loop's budget | 5% | 3.33% from MP9 and the core, 4.83% with the budgets of MN9 and the follower |
| offset_3sigma | 7.36 mV on the Monte Carlo bench, 7.66 mV with the filters' budget | 10 mV | 7.72 mV predicted |
| gm_flatness | 10.3% | 15% | 46.5% |

Layout is not counted in either, and bias_settle and vpos_step wait for the bias generator. Attempt 3's record changed the transconductor by one port, vnw (README, P well). Attempt 5 adds the cascodes MN13 and MP11 on ports vcn and vcp and the lead capacitors, and it changes the bias generator in these parts, which part 6 takes up:

- the follower, its level shifters and MP7 go, and MP10 (32/8 um) feeds vpos, which is the replica's top and the core's supply, with CP on vpos;
- MP10's gate must follow vdd by construction (X4, X8), and the driver's bias and slewing must serve an Ibias step down and a hot power-up (X5);
- MP8 and MP9 are composites of 1/12 um under 16/8 um, and the reference is a complete cascoded N unit with its cascode on vcn;
- a bias branch within Ibias/16 makes vcn at vm plus 6 UT and vcp at vm less 3 UT;
- the n-well driver holds vnw at vpos less 0.4, 0.1 and -0.4 V at -40, 27 and 125 C, within Ibias/32, clipped below vdd at 125 C (X10).

## gm_flatness after five attempts

Attempts 1 to 3 miss gm_flatness with the rows of higher priority, and attempt 4 misses it by the priority too (19.2%), while its study with the offset held at its limit reached 10.5%. Attempt 5 meets it with every other binding row (10.3% at ff, 1.8 V, -40 C), so the row is not out of reach, and no out_of_reach record is proposed for the specification's table. The four earlier attempts' records in that form stay here as the history of the row:

    out_of_reach = [
      "attempt 1, letter (make attempts at 3cb2bbf): 192% at ff, 1.8 V, 125 C; MP8's 80/8 um diode in triode at 0.1 uA; 9.6 dB, -109.0 deg",
      "attempt 2, replica-regulated vpos (make attempts at 3cb2bbf): 40.6% at ff, 1.8 V, 125 C, with 35.5 dB and -113.2 deg",
      "attempt 3, P-well body bias (make attempts at 3cb2bbf): 46.5% at ff, 1.8 V, 27 C, with 41.6 dB and -91.0 deg",
      "attempt 4, cascoded stacks (make attempts at 3f7ddb5): 19.2% at ff, 1.8 V, -40 C, with 50.8 dB and -92.68 deg; 10.5% with the offset at its 10 mV limit",
    ]

## The tool against the schematic

| figure | attempt 1 | attempt 2 | attempt 3 | attempt 4 | attempt 5 |
|---|---|---|---|---|---|
| vrep at ss, -40 C, 3 uA | 1.052 against 1.055 V | 1.183 against 1.179 V | 1.179 against 1.188 V | 1.146 against 1.149 V | 1.166 against 1.168 V |
| DC gain | 7.0 against 9.6 dB | 32.1 against 35.5 dB | 40.5 against 41.6 dB | 45.9 against 50.8 dB | 44.1 against 46.2 dB |
| phase error | -19 against -19.0 deg | -24 against -23.2 deg | -1.3 against -1.0 deg | -2.6 against -2.68 deg | -0.65 against +0.46 deg, vpos simulated |
| spread | 33.0 against 192% | 33.2 against 40.6% | 44.9 against 46.5% | 22.8 against 19.2% | 14.8 against 10.3% |
| MP9's current from 1.2 to 1.8 V at ss, -40 C | +4.53 against +4.69% | +1.85 against +1.83% | +1.85 against +1.86% | +0.00 against +0.01% at most, cascoded | +0.01 against +0.50%, composite |
| the unity-gain frequency's drift over supply, MP9 and the core, schematic only | 4.98% | 4.08% | 3.33% | 1.96% | 0.53%, with the mirrors and MP10 |

The tool's gain lies below the schematic's, so it carries no margin. Its spread misses attempt 1's mirror fault, which it does not model, and falls up to 7 points short elsewhere. Its MP9 drift, read from the tables with the Early effect taken straight beyond VDS 0.9 V, is MP9's current at the two supply ends, and the bench's own reading of MP9's current agrees with it within 0.2 points. Until 0783c59 this note set it against the bench's drift of the unity-gain frequency, which also holds the core's own drift, and called it half the bench's. The tool's drift row adds the budgets of MN9 and the follower to MP9's share, and the schematic's figure holds MP9 and the core with those two ideal, so that row compares a prediction with a part of what it predicts. The stacks' phase counts each saturated device's drain and source charge, from the tables' cdg and csg columns, and the table above shows it within 1 degree of the bench for all four attempts. With the cascodes the tool's gain lies 4.9 dB under the bench at attempt 4, and the prediction bench puts it up to 5.7 dB under ngspice over the Ibias range. The earlier count of the middle node's drain capacitance alone had given attempt 1's stacks a small lead where the bench shows 22 degrees of lag.

Attempt 5's tool lies 2.1 dB under the bench's gain and 4.5 points over its spread, with its unity-gain frequency 5 to 18% above the bench's. Its MP9 drift, from the composite's inner node, lies about 20 times under the bench's, as it did in the first generator step (R8), and the bench's +0.50% stays far inside MP9's 3% budget.

## The tool at three sizings

The table above compares each attempt at its own sizing. Before the search is trusted on flatness, the tool's spread must land within 3 points of the attempt bench and its phase within 0.5 degree, at the chosen sizing and at two others (W3). `make agree` (`altogm agree`) makes that comparison. The two other sizings differ from the record only in the N stack's L. MN1 and MN2 each move one and two steps along the search's lengths (0.35, 0.5, 1, 2 and 4 um), upward where two steps up stay on that list and downward otherwise, and a cascode keeps its L. Their records are written to build/agreement/one_step and build/agreement/two_steps with every other key of the source, [predicted] included, and each names the change in its first line. Each of the three records is run on the attempt bench at all 27 conditions in its own folder, and the tool's rows come from the same evaluation that `altogm size` writes into the record.

The row figures are compared, the tool's worst corner against the bench's worst condition. The phase holds the vpos capacitor's 1 degree on both sides. The greatest difference of the spread at one corner and temperature, against the bench's worst supply there, is printed beside them and is not held.

| sizing | MN1, MN2 L | gm_flatness, tool against bench | phase_at_ugf, tool against bench | spread at one corner, greatest |
|---|---|---|---|---|
| the record | 0.35, 4 um | 44.90 against 46.51% (ff, 1.8 V, 27 C), -1.61 points | -91.30 against -90.99 deg (ff, 1.8 V, 125 C), -0.31 deg | -5.99 points at ss, -40 C |
| one step | 0.5, 2 um | 33.17 against 35.93% (ff, 1.8 V, -40 C), -2.77 points | -89.14 against -87.72 deg (ss, 1.2 V, -40 C), -1.42 deg | -5.56 points at ff, 125 C |
| two steps | 1, 1 um | 34.54 against 35.51% (ff, 1.8 V, -40 C), -0.97 points | -88.13 against -86.73 deg (ss, 1.2 V, -40 C), -1.40 deg | -4.57 points at ff, 125 C |

These are from `altogm agree --jobs 2` at 9ee6365 on 2026-12-23, two ngspice runs side by side (155 s), and 976b70f gave the same table. The spread holds at all three sizings, but only as a worst figure. At single corners the tool lies up to 6.0 points below the bench, at -40 C for the record (5.5 to 6.0 points at all three corners) and at ff, 125 C for the other two. The phase misses at both other sizings. Taken corner by corner, the tool's phase lags the bench's at every corner and temperature of all three sizings, by 1.2 to 1.5 degrees at -40 C and 0.2 to 0.3 degree at ff, 125 C, and the finite-gain parts agree within 0.05 degree at ss, -40 C, so the difference lies in the stacks. The record holds only because its two worst corners differ (tt, 125 C for the tool, ff, 1.8 V, 125 C for the bench). The tool's phase is therefore not yet a guide within 0.5 degree at cold.

The same comparison on attempt 4's record (`altogm agree --record build/window/cascode/gm_cell.toml --jobs 6` at 6319f56, into build/window/cascode_agree), whose N stack is MN1 0.5 um under MN2 1 um:

| sizing | MN1, MN2 L | gm_flatness, tool against bench | phase_at_ugf, tool against bench | spread at one corner, greatest |
|---|---|---|---|---|
| attempt 4 | 0.5, 1 um | 22.79 against 19.19% (ff, 1.8 V, -40 C), +3.60 points | -92.60 against -92.68 deg (ff, 1.8 V, -40 C), +0.08 deg | +4.57 points at ss, -40 C |
| one step | 1, 2 um | 29.21 against 25.58% (ff, 1.8 V, -40 C), +3.64 points | -96.98 against -96.10 deg (ff, 1.8 V, -40 C), -0.88 deg | -5.38 points at ff, 125 C |
| two steps | 2, 4 um | 32.71 against 29.99% (ff, 1.8 V, -40 C), +2.72 points | -105.36 against -104.62 deg (ss, 1.8 V, -40 C), -0.74 deg | +5.57 points at ss, 27 C |

With the cascodes the tool's spread lies above the bench's, where without them it lay below, and misses by up to 3.64 points at two sizings. The phase misses by up to 0.88 degree at the two other sizings. These misses stand on the design:sizing row of signoff/pending while attempt 3 is the record, since the design:prediction rows are held to the record's own table.

The same comparison on attempt 5's pick (`make agree-lead` at b1d54f4, build/agreement_lead, tests/cases/agreement_lead.tsv). The vpos part is simulated on both sides there, and the two other sizings keep the pick's lead capacitor and cascodes:

| sizing | MN1, MN2 L | gm_flatness, tool against bench | phase_at_ugf, tool against bench | spread at one corner, greatest |
|---|---|---|---|---|
| attempt 5's pick | 0.35, 0.5 um | 14.84 against 10.33% (ff, 1.8 V, -40 C), +4.51 points | -90.65 against -89.54 deg (ff, 1.2 V, 125 C), -1.11 deg | +4.94 points at ss, -40 C |
| one step | 0.5, 1 um | 21.08 against 15.57% (ff, 1.8 V, -40 C), +5.51 points | -92.11 against -91.79 deg (ff, 1.8 V, -40 C), -0.32 deg | +7.03 points at ss, 125 C |
| two steps | 1, 2 um | 28.03 against 21.15% (ff, 1.8 V, -40 C), +6.88 points | -96.13 against -95.44 deg (ss, 1.8 V, -40 C), -0.69 deg | +6.88 points at ff, -40 C |

The tool's spread lies 4.5 to 6.9 points above the bench's at all three, and its phase misses by 1.11 and 0.69 degree at two. Both stand as design:prediction rows of the lead record in signoff/pending. At the pick the row figures compare the tool's worst corner (ss, 125 C) with the bench's (ff, 1.2 V, 125 C), and condition by condition the tool's phase error lies 0.27 to 0.72 degree under the bench's. The pick was made on the bench, so these misses do not move it, but the search is not yet to be trusted on flatness to within 3 points.
