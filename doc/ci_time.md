# CI time

CI must end within 60 minutes on two cores. We time `make check` pinned to two cores with `taskset -c 0,1` on a clean clone, after `make`, whenever the number of ngspice runs grows.

| run | make check | .ci/run whole | ngspice runs |
|---|---|---|---|
| clean clone of bf21aa7, 2026-12-23, `taskset -c 0,1` | 8.4 s | 41.9 s | 0 |

In that run pytest took 2.3 s and `signoff run` about 7 s (DRC 5 s, LVS and extraction 1 s each). No bench exists yet, so signoff started no ngspice run. The whole of .ci/run includes the virtual environment and the pip installs with an empty HOME, so nothing came from a cache.
