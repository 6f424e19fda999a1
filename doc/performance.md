# Performance of the table build

The cost that no table build can avoid is loading the model library, so we time the build against a floor of one bare model load per corner. The floor deck loads the combined library at the corner and solves one resistor, under the same run-folder settings as the build, and the three corners run side by side as the build runs them. `altogm tables --floor` times the floor once before the build and once after it and divides each step of the build by the mean. The goal is at most 1.3 times the floor.

The build has two steps, because the mismatch samples need the kit's mismatch sections (tt_mm, ss_mm and ff_mm), whose switch is a global parameter read when the library is loaded:

- sweeps: one process a corner loads the library and sweeps every device, L, VDS, VSB, VGS and temperature, and each corner's tables are written as soon as its process ends;
- mismatch: one process a corner loads the mismatch section and solves 800 devices (100 of each of four sizes for each kind) at one operating point.

## Measured

Each line is one run of `altogm tables --out /tmp/perf... --floor` at a3292fb on 2026-12-23, three on all eight cores and three pinned to two cores with `taskset -c 0,1`. On a busier machine earlier that day the wall times moved by about 20% from run to run, floor included.

| cores | floor (s) | sweeps (s) | sweeps / floor | mismatch (s) | mismatch / floor | whole build / floor |
|---|---|---|---|---|---|---|
| 8 | 4.01 | 5.02 | 1.25 | 5.45 | 1.36 | 2.61 |
| 8 | 3.96 | 5.32 | 1.34 | 5.29 | 1.34 | 2.68 |
| 8 | 3.95 | 5.10 | 1.29 | 5.57 | 1.41 | 2.70 |
| 2 | 8.01 | 10.33 | 1.29 | 11.40 | 1.42 | 2.71 |
| 2 | 8.14 | 10.47 | 1.29 | 11.12 | 1.37 | 2.65 |
| 2 | 8.65 | 10.80 | 1.25 | 11.60 | 1.34 | 2.59 |

Because wall times are noisy, we also counted instructions with `valgrind --tool=callgrind` on one corner's decks (tt) at the same commit, a count that the machine's load does not move:

| deck | instructions | against the bare load |
|---|---|---|
| bare load | 17.22 G | 1 |
| sweeps | 22.73 G | 1.32 |
| mismatch | 23.62 G | 1.37 |

## Against the goal

Each step alone is at the goal or just above it: the sweeps took 1.25 to 1.34 times the floor and 1.32 in instructions, the mismatch step 1.34 to 1.42 and 1.37. The whole build takes 2.6 to 2.7 times the floor, so the goal is not met for the whole, because it loads the library twice per corner. We found no way to draw the mismatch samples in the sweep's process: the mismatch switch is read at load time, and `alterparam` followed by `reset` on it stopped ngspice 45 with undefined parameters of the kit.

These changes brought the build to this point:

- binary raw output in place of wrdata, whose text cost almost as many instructions as the DC sweeps themselves (25.97 G down to 23.39 G for the sweep deck);
- VGS in 10 mV steps only to 1.0 V and in 50 mV steps above;
- VDS as instances and VGS and VSB as nested sweeps, six DC analyses in all (two VGS ranges at each temperature), where stepping VDS and VSB with `alter` had needed 45;
- the kit's own ngspice settings (ngbehavior=hsa, ng_nomodcheck), under which the mismatch deck fell from 38.03 G to 23.6 G instructions;
- the corners' post-processing in processes rather than threads, and one format call for a whole table in place of numpy's savetxt (about 0.17 s down to 0.14 s a table, in one profile).
