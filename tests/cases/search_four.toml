# A search over four stack candidates in the body structure, with its winner worked out from each pair's figures.
# Each candidate is [[w, l] of the triode device, [w, l] of the saturated device] in um, and serves as an N or a
# P stack, so the search ranks 4 x 4 pairs under each of the nine well laws (144 sizings).
#
# The figures below are `altogm`'s evaluate() at every corner, read off one run on the tables of 8c869ce. The
# room under vdd is 0.0147 V (MP7 and MP10 at full gate drive), so a sizing holds the headroom where its vrep at
# ss, -40 C, 3 uA is at most 1.185 V.
#
# pair N/P  law (-40, 27, 125 C)  vrep high  dc_gain  spread  phase      offset
# 0/1       +0.5 +0.2 -0.2        1.179 V    40.53    44.9    -91.30     7.72
# 0/1       +0.5 +0.1 -0.4        1.179 V    41.73    45.2    -91.41     7.76
# 0/1       +0.5 +0.1 -0.6        1.179 V    42.04    45.2    -91.44     7.79
# 0/1       +0.4, every law       1.214 V    fails the headroom
# 0/1       +0.3, every law       1.246 V    fails the headroom
# 0/3       +0.5 +0.2 -0.2        1.557 V    fails the headroom (39.32 dB as well)
# 0/0       +0.5 +0.2 -0.2        1.235 V    fails the headroom
# 2/1       +0.5 +0.2 -0.2        1.102 V    30.57    10.3    -87.45     9.69
# 1/1       +0.5 +0.2 -0.2        1.147 V    35.36    37.2    -88.13     23.1
# 0/2, 1/2, 2/2, 3/2              0.84 to 1.05 V, the P stack collapsed at ff, 125 C (gain under 0 dB)
#
# The priority then runs as follows:
# - dc_gain: only pair 0/1 under the three laws of +0.5 V at -40 C reaches 40 dB, so the three remain.
# - phase_at_ugf: all three lie within 2 degrees of -90 (1.30 to 1.44), so all remain.
# - offset_3sigma: all three lie under 8 mV, so all remain.
# - gm_flatness: none reaches 13 or 15%, so the tie band of 0.5 points above the least (44.9%) keeps all three,
#   and the search falls short of gm_flatness alone.
# - the least spread picks the law +0.5, +0.2, -0.2 V, which is the committed record's sizing and law.

structure = "body"
candidates = [
    [[32.0, 0.35], [4.0, 4.0]],
    [[8.0, 4.0], [64.0, 4.0]],
    [[64.0, 0.35], [64.0, 0.5]],
    [[1.0, 4.0], [1.0, 4.0]],
]

[winner]
n = 0
p = 1
well = [0.5, 0.2, -0.2]
short_of = ["gm_flatness"]
vrep_high_at = "ss, -40 C"
