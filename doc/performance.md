# Performance of the table build

The cost that no table build can avoid is loading the model library, so we time the build against a floor of one bare model load per corner. The floor deck loads the combined library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) at the corner and solves one resistor, under the same run-folder settings as the build, and the three corners run side by side as the build runs them. `altogm tables --floor` times the floor once before the build and once after it and divides each step of the build by the mean. The goal is at most 1.3 times the floor.

The build has two steps, because the mismatch samples need the kit's mismatch sections (tt_mm, ss_mm and ff_mm), whose switch is a global parameter read when the library is loaded:

- sweeps: one process a corner loads the library and sweeps every device, L, VDS, VSB, VGS and temperature, and each corner's tables are written as soon as its process ends;
- mismatch: one process a corner loads the mismatch section and solves 800 devices (100 of each of four sizes for each kind) at one operating point.

## Measured

Each line is one run of `altogm tables --out DIR --floor` into a scratch folder at 2685f64 on 2026-12-23, three on all eight cores and three pinned to two cores with `taskset -c 0,1`. The wall times moved by about 20% from run to run on this machine, floor included.

| cores | floor (s) | sweeps (s) | sweeps / floor | mismatch (s) | mismatch / floor | whole build / floor |
|---|---|---|---|---|---|---|
| 8 | 6.59 | 7.44 | 1.13 | 8.97 | 1.36 | 2.49 |
| 8 | 5.52 | 6.68 | 1.21 | 6.08 | 1.10 | 2.31 |
| 8 | 5.35 | 7.56 | 1.41 | 6.95 | 1.30 | 2.71 |
| 2 | 8.26 | 11.89 | 1.44 | 10.51 | 1.27 | 2.71 |
| 2 | 7.99 | 10.76 | 1.35 | 10.88 | 1.36 | 2.71 |
| 2 | 8.15 | 10.36 | 1.27 | 10.57 | 1.30 | 2.57 |

Because wall times are noisy, we also counted instructions with `valgrind --tool=callgrind` on one corner's decks (tt), a count that the machine's load does not move. The sweep deck was counted at 2685f64, the other two at a3292fb, whose decks are the same:

| deck | instructions | against the bare load |
|---|---|---|
| bare load | 17.22 G | 1 |
| sweeps | 24.34 G | 1.41 |
| mismatch | 23.62 G | 1.37 |

## Against the goal

Each step alone is near the goal: the sweeps took 1.13 to 1.44 times the floor and 1.41 in instructions, the mismatch step 1.10 to 1.36 and 1.37. The sweeps' count rose from 1.32 to 1.41 when the tables took in the overlap and junction capacitances, four more saved values a device. The whole build takes 2.3 to 2.7 times the floor, so the goal is not met for the whole, because it loads the library twice per corner. We found no way to draw the mismatch samples in the sweep's process: the mismatch switch is read at load time, and `alterparam` followed by `reset` on it stopped ngspice 45 with undefined parameters of the kit.

These changes brought the build to this point:

- binary raw output in place of wrdata, whose text cost almost as many instructions as the DC sweeps themselves (25.97 G down to 23.39 G for the sweep deck);
- VGS in 10 mV steps only to 1.0 V and in 50 mV steps above;
- VDS as instances and VGS and VSB as nested sweeps, six DC analyses in all (two VGS ranges at each temperature), where stepping VDS and VSB with `alter` had needed 45;
- the kit's own ngspice settings (ngbehavior=hsa, ng_nomodcheck), under which the mismatch deck fell from 38.03 G to 23.6 G instructions;
- the corners' post-processing in processes rather than threads, and one format call for a whole table in place of numpy's savetxt (about 0.17 s down to 0.14 s a table, in one profile).

## The wider VSB axis

At 3cb2bbf the VSB axis grew from three values to twelve (-0.5 to 0.6 V), for the n-well law of the body structure (doc/window.md). One `make tables` on all eight cores then took 9.73 s for the sweeps and 4.63 s for the mismatch step, against a floor of 3.21 s, 3.03 and 1.44 times the floor. The sweeps' share of the goal is lost with it, and design:tables says so on signoff/pending.

