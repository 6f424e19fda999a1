# Bias generator, step 1: the vpos path

The bias generator turns the one current Ibias into the transconductor's operating point. This note covers its first step, the path from ibias to vpos on the schematic, drawn for the chosen structure of doc/window.md (attempt 3, the P stacks' wells on vnw and no stack cascodes). The n-well driver, the bias filters with their settle bypass and gm_cell come in step 2. The devices, their sizes and their roles are in the design record (design/gm_cell.toml, [bias_generator.*]), the circuit in altogm/generator.py, and the netlist, schematic and symbol in netlist/ and xschem/.

Tool figures are from `make record` at 78b08c8. Bench figures are from `make generator` at b8f242b on the same record (sha256 4e1a419f750c481a). The comparison of the tool with the schematic is tests/test_generator.py at 5719344.

## Circuit

| block | devices | what it does |
|---|---|---|
| input mirror | MN7 under MN16, eight units | composite diode that sinks Ibias at pin ibias |
| MP8 feed | MN9 under MN10 into MP8 under MP14 | Ibias/8 into the composite diode g8 |
| reference | MP9 under MP13 (two units) into MN11/MN12 | Ibias/4 into one N unit of the core as a composite diode (vmref) |
| replica | MN3/MN4 and MP3/MP4, wells on vnw | one unit of each core device between vrep and vss, midpoint vm |
| replica loop | MP10 from vdd into vrep, amplifier MN17 to MP22 with C10 | holds vm at vmref |
| follower | level shifters MN21/MN23, amplifier MN5 to MP23 with C7, MP7 | holds vpos at vrep and feeds the core |
| vcp | MP21 fed by MN28 | gate of the amplifiers' folding cascodes |
| vpos capacitor | CP, five cap_mim_m3_1 units | makes vpos the loop's dominant node at the unity-gain frequency |

Every cascode is a composite: a lower unit under a wide upper unit, both gates on the mirror's own diode node. The upper unit holds the lower unit's drain at about n UT ln(1 + m), m the ratio of their W/L, so no bias branch is needed. MN9 follows MN7 within 0.3% from 0.65 to 1.25 V with an upper unit of 64/4 um. MP8 and MP9 use a narrow 1/8 um lower unit, which keeps MP8's diode at 5 UT or more at ff, 125 C, 0.1 uA, because a 4/8 um unit sat at 3.7 UT there and put the reference 4.5% high.

Both loop amplifiers are folded cascodes with a common-source second stage and Miller compensation. The NMOS input pair covers vm from 0.25 V (ff, 125 C, 0.1 uA) to 0.56 V (ss, -40 C, 3 uA). The first stage folds into an NMOS mirror, because the lvt PMOS sits only 1 to 2 UT above zero gate drive at ff, 125 C at these currents, and a PMOS mirror load left the replica 10 to 25% off there whatever its size. The second stage is an NMOS device with a PMOS source from g8. It pulls the pass device's gate to within 0.1 V of vss at ss, -40 C, 1.2 V, 3 uA and holds it near vdd at ff, 125 C, 0.1 uA. The Miller capacitor goes to the folded output node, since returning it to the cascode's source node (Ahuja compensation) made the amplifier's inner loop oscillate.

The follower's input is a single NMOS pair behind two NMOS source followers. vrep runs from 0.39 V (ff, 125 C, 0.1 uA) to 1.185 V (ss, -40 C, 1.2 V, 3 uA), and no PMOS pair reaches 1.185 V on a 1.2 V supply. The shifters move both inputs down by an NMOS gate voltage, which is small where vrep is low and large where it is high, so one pair covers the range at both supplies without a handover (W6).

MP7 and MP10 have 14 mV across them at ss, -40 C, 1.2 V, 3 uA, the room that the chosen structure leaves. MP10 is 10/8 um and MP7 20/4 um, the narrowest at each L whose table drop at full gate drive stays within that room. MP7 is kept at 4 um so that its gate's pole stays well above the vpos loop's crossover.

## Benches

The benches are ngspice decks in benches/bias_generator/. Each includes circuit.spice, which holds the generator with one transconductor on vpos (its in and out held at vm), and conditions.spice, which `altogm generator` writes for each run. The bench drives the parts that step 2 builds from ideal sources that follow the plan's laws (W11):

| part of step 2 | in the bench |
|---|---|
| n-well driver | vnw = vrep less the record's forward bias (+0.5, +0.2 and -0.2 V at -40, 27 and 125 C), and a current-controlled source of Ibias/32 from vdd, its budget |
| bias filters | vbn = vbp = vm; with settle high the two 2 pF filter capacitors sit on vm (W9) |
| cascode gate bias | none, because the chosen structure has no stack cascodes |

`make generator` runs every bench at every condition and fails on a missed limit, a failed run or a missing figure. It writes one table for each bench in build/generator, named by the record's SHA-256. `make test` runs it.

## Results

| figure | bench, worst | at | limit | tool |
|---|---|---|---|---|
| supply current at Ibias 1 uA, n-well driver at its budget | 2.044 uA | ff, 1.8 V, -40 C | 2.2 uA | 1.986 uA |
| vpos_step overshoot, 10% steps toward the middle, settle low and high | 0.0013% | ss, 1.5 V, -40 C, 0.1 to 0.11 uA, settle low | 25% | |
| vpos loop margin (loop break at MP7's gate) | 63.7 deg, crossover 40.4 kHz | ss, 1.8 V, -40 C, 3 uA | 60 deg | 73.8 deg |
| replica loop margin (loop break at MP10's gate) | 68.7 deg, crossover 11.5 kHz | ss, 1.8 V, -40 C, 1 uA, settle high | 60 deg | 75.7 deg (3 uA) |
| integrator phase with the real vpos | -91.46 deg (-91.94 deg with an ideal vpos) | ff, 1.8 V, 125 C, 1 uA | -90 +- 3 deg | |
| lead from vpos | +0.41 to +0.47 deg | | +1 deg assumed | +0.47 to +0.61 deg |
| abs(Z_vpos(f_u)) | 6513 ohm at -84.0 deg, capacitive | tt, 1.2 V, 125 C | | 6387 ohm at -83.9 deg (ss, 125 C) |
| power-up, both loops at their operating point | vm 0.346 mV from vmref, vpos 0.003 mV from its operating point | ff, 1.2 V, 125 C, 1 uA | 1 mV | |
| follower's drift share, 30 samples | 0.053% | tt, -40 C | 1% | |
| follower's offset, 30 samples | sigma 2.41 mV | tt, -40 C | 1.5 mV assumed | |

- The loop-break runs cover Ibias 0.1, 1 and 3 uA at ss, -40 C and ff, 125 C at 1.2 and 1.8 V, with settle low and high, 48 runs in all. Settle high lowers the replica loop's margin by 1.6 to 2.6 deg and leaves the vpos loop unchanged. These margins are with out held at vm. With out on the integrator's capacitor alone the vpos loop falls under the 60 deg rule, most at ff, 125 C, 0.1 uA.
- The integrator runs at the record's worst corner of phase_at_ugf (tt, 125 C) and at ss, -40 C and ff, 125 C, at both supplies. The phase is the bench's, with the stacks' own error in it. With the ideal vpos it lies within 0.04 deg of the attempt bench's (`make attempt` on the same record: -91.57, -90.35 and -91.97 deg at 1.2 V), a second simulation with its own mirror and drivers.
- The overshoot, change and settled figures of vpos_step.sp are held by tests/test_generator_bench.py to a second-order step of damping 0.5 run through the same deck, whose overshoot is 16.30% up and down.
- Power-up ramps vdd from 0 in 10 us with Ibias on, and turns Ibias on 50 us after vdd, at ss, -40 C and ff, 125 C, 1.2 and 1.8 V, 0.1, 1 and 3 uA. No run latched. At ss, -40 C, 1.2 V, 3 uA both pass devices' drivers sit on their rail and take about 600 us to settle, so the runs are long enough for that.
- The supply bench reads every branch. At Ibias 1 uA MP10's current (the replica's) lies 0.38 to 0.64% under MP9's (the reference's) at every condition, the most at ff, 1.2 V, 125 C.

## Supply budget

| line | budget | tool | bench, over the 27 conditions |
|---|---|---|---|
| MP8 through MN9 | 0.125 uA | 0.125 | 0.1249 to 0.1254 |
| MP9 into the reference | 0.25 uA | 0.25 | 0.2494 to 0.2536 |
| MP10 into the replica | 0.25 uA | 0.25 | 0.2482 to 0.2524 |
| follower and its driver | 0.25 uA | 0.2305 | 0.2119 to 0.2651 |
| replica loop amplifier | 0.0625 uA | 0.084 | 0.0693 to 0.0931 |
| vcp bias | 0.031 uA (the plan's line for MP9's cascode and MN10's gate) | 0.0156 | 0.0185 to 0.0233 |
| n-well driver, not built | 0.031 uA | 0.031 | 0.031 |
| MP7 into the core | 1.0 to 1.1 uA | 1.0 | 0.9884 to 1.005 |

The replica loop amplifier is over its line, because its folding sources cannot be narrower or longer than 0.42/20 um, and halving its second stage takes the loop's margin from 72 to 57 deg. The total stays under the limit with 0.156 uA to spare.

## Capacitors

| capacitor | drawn | value | area |
|---|---|---|---|
| CP, vpos | five 40 x 40 um cap_mim_m3_1 units | 16.0 pF (12.8 pF needed) | 8000 um2 |
| C7, follower Miller | one 50 x 50 um unit | 5.0 pF | 2500 um2 |
| C10, replica loop Miller | one 40 x 40 um unit | 3.2 pF | 1600 um2 |

CP is sized by the phase budget: share_p atan(gs abs(Z)) = 1 deg at f_u, with the greatest of the nine corners (12.8 pF at ss, 125 C). Four units give exactly 12.8 pF, under the need by 0.1%, so the tool draws five. The values are at the kit's nominal 2 fF/um2. The capacitors fall outside the area row.

## The tool's figures

`altogm size` prints, beside the simulated figures, the open-loop vpos pole, each loop's gain, dominant and second poles, right-half-plane zero, crossover and margin at every loop-break condition, abs(Z_vpos(f_u)) with its phase and the lead it gives at every corner, MP9's drift, the pass devices' leakage at ff, 125 C and the supply line by line. At tt, 27 C, 1.8 V, 1 uA (tests/test_generator.py) the schematic gives an open-loop vpos pole of 179.5 kHz against the tool's 184.9 kHz, a vpos loop crossover of 10.43 kHz against 9.23 kHz, and a replica loop crossover of 8.06 kHz against 7.41 kHz. The vpos node's conductance is the core's diode conductance times its triode device's n_body, because vpos moves the P stacks' sources against gates and wells that stay put. With the law's source conductance alone the pole came out 37 to 63% high. The tool's margins are 7 to 10 deg above the bench's at 3 uA, where its model of the second stage and the shifters is weakest.

## Misses and open points

- MP7 leaks 16.2 nA and MP10 3.15 nA off at ff, 125 C, 1.8 V (ngspice, VDS 1.41 V), against a tenth of their least currents, 10 and 2.5 nA (W4). At 12 mV of drop the on current at ss, -40 C over the off current at ff, 125 C is 70, 109, 141 and 178 for L of 1, 2, 4 and 8 um, and the rule needs 300. The room of the chosen structure does not allow it. The loops still hold their operating point at ff, 125 C, 0.1 uA, where the power-up runs end with vm 0.35 mV from vmref at most.
- The follower's offset sigma is 2.17 mV at ss and 2.41 mV at tt, -40 C, against the 1.5 mV that the offset budget assumes. It was 3.0 to 3.6 mV before the folded mirrors went to 2/16 um and the shifters to 8/8 um. Its remaining part is the 0.42/20 um folding sources. The record's offset_3sigma (7.73 mV at ss, 125 C) recomputed with 2.41 mV in place of 1.5 mV is about 9.6 mV against the 10 mV limit.
- The tool's MP9 drift (0.05 to 0.14%) lies 4 to 10 times under the supply bench's, where MP9's current rises 0.67 to 0.91% from 1.2 to 1.8 V, of which MP8's own current gives 0.17 to 0.29%. The bench's figure is well inside the 3% budget of D1.
- The bench's vpos_step and loop-break figures are on the schematic. The own row vpos_step is judged on the extracted cell, which comes with gm_cell.
