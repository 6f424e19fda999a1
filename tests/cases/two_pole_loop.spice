* two-pole loop in place of circuit_probe.spice, cut at probe as loop_break.sp cuts the generator
* DC loop gain 1000 (g1 r1 times g2 into r2 parallel to r3), poles at 1 kHz (r1 c1) and 1 MHz (c2 on r2 parallel to r3)
g1 0 a probe 0 1m
r1 a 0 100k
c1 a 0 1.5915494e-9
g2 driver 0 a 0 1m
r2 driver 0 20k
c2 driver 0 1.5915494e-11

* the load on the probe side, which the voltage injection alone would miss
r3 probe 0 20k

* the net beside the deck's held core, tied off
rcore core_mid 0 1
