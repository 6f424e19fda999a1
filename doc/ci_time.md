# CI time

CI must end within 60 minutes on two cores. We time `make check` pinned to two cores with `taskset -c 0,1` on a clean clone, after `make`, whenever the number of ngspice runs grows.

| run | make check | .ci/run whole | ngspice runs in make check | ngspice runs in make |
|---|---|---|---|---|
| clean clone of bf21aa7, 2026-12-23 | 8.4 s | 41.9 s | 0 | 0 |
| clean clone of e3aa4be, 2026-12-23 | 39.8 s | 120.3 s | 4 | 12 |
| clean clone of b0b5ed9, 2026-12-23 | 42.0 s | 117.5 s | 4 | 12 |
| clean clone of bc65ed1, 2026-12-23 | 40.5 s | 113.3 s | 4 | 12 |
| clean clone of e068215, 2026-12-23 | 54.1 s | 117.6 s | 4 (6 model loads) | 12 |
| clean clone of 10d9314, 2026-12-23 | 96.6 s | 172.9 s | 10 (12 model loads) | 12 |
| clean clone of 00fa98e, 2026-12-23 | 205.6 s | 356.0 s | 19 (21 model loads) | 12 |
| clean clone of 0a99f8f, 2026-12-23 | 452.3 s | 765.9 s | 24 (26 model loads) | 13 |
| clean clone of 9822fec, 2026-12-23 | 333.7 s | 504.3 s | 27 (29 model loads) | 13 |
| clean clone of 19301a9, 2026-12-24 | 921.4 s | 1217.7 s | 239 (241 model loads) | 13 |
| clean clone of 38c9803, 2026-12-24 | 1285.3 s | 2013.0 s | 264 | 15 |

At bc65ed1 pytest took 36 s, most of it in the four ngspice runs of tests/test_devices.py and tests/test_plots.py (the second simulation of the tables, the second simulation of the gm/ID fall, and two builds under a fake ngspice that runs the real one), and `signoff run` about 6 s (DRC 4 s, LVS and extraction 1 s each). `make` builds the device tables in six ngspice runs and times six bare model loads for the floor of doc/performance.md. No bench exists yet, so signoff started no ngspice run. The whole of .ci/run includes the virtual environment and the pip installs with an empty HOME, so nothing came from a cache, and it was pinned to the same two cores.

At e068215 pytest took 50 s. The second simulation of the tables now loads the tt, ss and ff libraries in one ngspice process, so make check's four processes load the models six times. `make check` was timed on its own after the whole .ci/run, in the same clone.

At 10d9314 `make` also sizes the cells (about 18 s) and `make check` runs the prediction bench, one ngspice process for each corner, before pytest. signoff's fault slope_factor_one runs the same bench again in a patched copy, which took 20 s. pytest took 64 s.

At 00fa98e `make` sizes the body structure, nine n-well laws over 735 candidates of each stack, and the tables sweep twelve values of VSB. `make check` adds the attempt bench, one ngspice process for each corner and supply (nine), before pytest. pytest took 109 s within the whole .ci/run. `make check` was timed on its own after the whole .ci/run, in the same clone.

At 0a99f8f `make` also runs MP7 and MP10 off in one ngspice deck while it sizes, and `make predict` adds one run for the letter's laws, which signoff's fault slope_factor_one repeats in its copy (91 s). pytest adds three short runs: one stack's AC point, the prediction bench on tt and the attempt bench on tt at 1.5 V. pytest took 298 s within the whole .ci/run and 244 s within `make check` alone, which was timed after the whole .ci/run in the same clone.

At 9822fec pytest holds 731 tests and adds three short ngspice runs to those of 0a99f8f: the attempt bench of a cascode record at ss, 1.2 V, the prediction bench of that record at ff, and a sweep of the record's output at tt, 27 C for the output range. The count is taken from the decks that those tests write. pytest took 183 s within the whole .ci/run and 189 s within `make check` alone, which was timed after the whole .ci/run in the same clone. `make` runs the same sizing as before, because the record stays the body structure, and the cascode search of `make attempts` (about 5 minutes) is not part of CI.

At 19301a9 `make check` runs the bias generator's benches (`make generator`) before pytest: 93 runs of supply, vpos_step and power_up and 116 of loop_break, integrator and follower_drift, side by side on the two cores, 608 s within the whole .ci/run. pytest adds three runs with the kit's models (the tool's loops against an AC run of the schematic, MP7 and MP10 off in the stopped `altogm size`, and one supply run) and two without (the Tian probe on a two-pole loop and vpos_step.sp on a second-order step), and holds 906 tests. `make` also runs MP7 and MP10 off at their new sizes, one run as before, and computes the loops from the tables. The counts are taken from the benches' run lists and the tests' decks. pytest took 254 s within the whole .ci/run and 190 s within `make check` alone, which was timed after the whole .ci/run in the same clone.

At 38c9803 `make` also sizes attempt 5's record (design/lead.toml, the lead search of about 7 minutes on one core) with two more ngspice runs, MP10's candidates off and the record's own MP10 off. `make check` adds the lead record's attempt bench (nine runs) and the half_integrator_cap fault's patched copy at one condition (one run) before the generator's benches, and pytest holds 1122 tests with more short ngspice runs: the lead bench at tt, 1.5 V and at one point for the 1 Hz gm, the fault's copy, and the Monte Carlo offset bench's four-sample runs, its servo against a sweep and its plain-corner check. The counts are those of a wrapper on PATH that logged each ngspice process, 279 in the whole .ci/run and 264 in `make check` alone, signoff's fault slope_factor_one included. pytest took 422 s within the whole .ci/run. `make check` was timed on its own after the whole .ci/run, in the same clone. The rank and pick of attempt 5 (`make rank pick`, about 25 minutes on eight cores) and its Monte Carlo offset (`make offset`) are not part of CI.
