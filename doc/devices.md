# Device tables

altogm builds its own tables of nfet_01v8_lvt and pfet_01v8_lvt from batch ngspice runs on the kit's combined model library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice). Every later sizing step reads them: the window check, the flatness levers, the laws, the body effect and the offset budget. `make tables` writes them to build/tables, and `make plots` draws them in build/plots.

## Sweeps

There is one ngspice process for each corner (tt, ss and ff), and the three run side by side with one thread each. Each process loads the library once and does all of its work in its control block. Its run folder holds a .spiceinit with the settings of the kit's own libs.tech/ngspice/spinit (ngbehavior=hsa, ng_nomodcheck) and num_threads=1. Every deck sets the Newton iteration limits itl1 = 100 (operating point), itl2 = 50 (each DC sweep point) and itl4 = 10 (each transient step), so a deck that does not converge stops on a count. A process that hangs is stopped after 900 s, a backstop that no normal run comes near.

| axis | values |
|---|---|
| device | nfet_01v8_lvt, pfet_01v8_lvt, W = 5 um |
| L | 0.35, 0.5, 0.7, 1, 2, 4 and 8 um |
| VDS | 0.05 (the triode device), 0.1, 0.2, 0.4 and 0.9 V |
| VSB | -0.5 to 0.6 V in 0.1 V steps, forward where negative |
| VGS | -0.4 to 1.0 V in 10 mV steps, then to 1.8 V in 50 mV steps |
| temperature | -40, 27 and 125 C |

Each device, L and VDS is one instance, so a deck holds 70 instances. Each has the drain and source areas of one layout unit that shares each diffusion with its neighbour (ad = as = W x 0.17 um, pd = ps = W + 0.34 um). altogm/kit.py holds that geometry once, for the tables, the netlists and the layout, and tests/test_netlist.py holds the sweep deck's values to the netlist's at the same W. VGS and VSB are swept together in one nested DC sweep for each temperature and VGS range, and the device's own operating-point values (id, gm, gds, vth, cgg, cdd, cdg, csg, cgso, cgdo, cgbo, capbd) are saved and written as binary raw files. The PMOS is biased at minus the NMOS voltages, and its table gives VGS from source to gate, so a positive VGS turns it on. The sweep starts at -0.4 V because the lvt PMOS at 125 C still carries more than 0.1 uA at VGS = 0 in the transconductor's sizes.

## Tables

There is one file for each device, corner and temperature, named like nfet_01v8_lvt_tt_27C.tsv. The header gives the kit's name (sky130A), the library as a path under $PDK_ROOT, the corner, the device, the temperature and the swept W, and it says how n and the specific current are found. The loader refuses a table of another corner, device or kit, a garbled row or header line, and a missing column.

| column | meaning |
|---|---|
| l_um, vds, vsb, vgs | the bias point (V) |
| id, gm, gds | drain current (A), transconductance and output conductance (S) |
| gm_id | gm / id (1/V) |
| n | id / (gm UT), the slope factor where the device is in weak inversion |
| vt | the model's threshold voltage at that point (V) |
| cgg, cdd | the small-signal gate and drain capacitance (F), BSIM4's charge terms with the overlap and junction capacitances |
| cdg, csg | the drain's and the source's transcapacitance to the gate (F), magnitudes of BSIM4's charge terms with the gate-drain and gate-source overlaps |
| n_wi | the least n of the curve at VGS up to VT, its deep weak-inversion value |
| ispec_sq | the specific current per square, Is / (W/L) |

In the kit's models n_wi is reached at the bottom of the sweep and hardly moves with temperature (1.3574 at -40 and 27 C, 1.3575 at 125 C for the NMOS at L = 0.5 um, tt), while n in the bias range of 1 nA to 1 uA a square is a few percent higher. The specific current is taken from the ACM law gm n UT / id = 2 / (1 + sqrt(1 + 4 id / Is)). Where gm n_wi UT / id falls to 0.5 the inversion coefficient is 2, so Is is half the current there. The crossing is looked for only above the plateau, because leakage also lowers gm/id at the bottom of the sweep.

## Mismatch

sigma(VT) comes from the kit's mismatch sections (tt_mm, ss_mm and ff_mm), one more ngspice process for each corner. Each holds 100 devices of each of four sizes (W = L = 0.5, 1, 2 and 4 um) for each device kind, biased at |VGS| = 0.6 V and |VDS| = 0.1 V, with the fixed seed 20261223. sigma is the sample standard deviation of the model's vth over the 100 devices of one size, and A_VT is the mean of sigma sqrt(W L) over the four sizes. Because the seed is fixed, the three corners draw the same samples, and their figures differ only through the corner's effect on vth. A test holds each size's sigma at ss and ff to the one at tt within 1e-3, and the seed in each table's header is read from the deck that ran, so a deck without its seed stops the build. The files are named like mismatch_nfet_01v8_lvt_tt.tsv.

The run that made these figures was `make tables` at 2685f64 on 2026-12-23.

| device | A_VT at tt, ss and ff (mV um) | kit's sw_mm_vth0 (mV um) |
|---|---|---|
| nfet_01v8_lvt | 5.884 | 5.456 |
| pfet_01v8_lvt | 10.68 | 10.89 |

The kit adds sw_mm_vth0 AGAUSS(0, 1, 1) / sqrt(W L) to each device's threshold, so sw_mm_vth0 is the A_VT that the sample should find. The sample lies 7.8% above it for the NMOS and 1.9% below it for the PMOS, where 100 samples give each sigma a standard error of about 7%. tests/test_devices.py holds the sample to the kit's coefficient within 15%. A least-squares line through the origin, which we used first, gave 5.849 and 9.509 mV um on the same samples, because it weights the smallest size 64 times the largest.

## Checks against a second simulation

tests/test_devices.py runs one more ngspice process with a deck of its own, through the same run_ngspice as the build, so that its log scan, output checks and limits apply. The deck loads the tt library for its first circuit and then sources an ss circuit and an ff circuit, with `option temp` set for each, so the three corners cost one process and three model loads. Each circuit holds both kinds at L = 1 um, |VDS| = 0.2 V and VSB of 0 and 0.2 V, with the NMOS bulk at -VSB and the PMOS n-well at +VSB. The junctions are written from the drawn geometry in tests/conftest.py and not from altogm, so a wrong diffusion in the tables shows up in cdd. At each point the test solves the operating point at the table's VGS and 2 mV either side, and compares:

- the drain current with the table's id, within 1%, which a swapped corner, temperature or VSB sign misses by a factor of 2 or more;
- gm/ID from the two outer points with the table's gm_id, within 2%;
- n from that gm/ID and kT/q at the point's own temperature with the table's n, within 2%, which a thermal voltage taken at 27 C misses by 22% at -40 C and 33% at 125 C.

The test writes its figures to build/tests/second_simulation.tsv. Those below are from `pytest tests/test_devices.py` at 08d9354.

| device | corner, temperature | VSB (V) | VGS (V) | id, table (A) | id, second run | n, table | n, second run |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt, 27 C | 0 | 0.33 | 3.15701e-08 | 3.15703e-08 | 1.3962 | 1.3955 |
| nfet_01v8_lvt | tt, 27 C | 0.2 | 0.36 | 2.54288e-08 | 2.54292e-08 | 1.3568 | 1.3561 |
| nfet_01v8_lvt | ss, -40 C | 0 | 0.39 | 9.96453e-09 | 9.96473e-09 | 1.3848 | 1.3837 |
| nfet_01v8_lvt | ss, -40 C | 0.2 | 0.43 | 1.11089e-08 | 1.11093e-08 | 1.3644 | 1.3632 |
| nfet_01v8_lvt | ff, 125 C | 0 | 0.23 | 5.33565e-08 | 5.33759e-08 | 1.3892 | 1.3893 |
| nfet_01v8_lvt | ff, 125 C | 0.2 | 0.27 | 5.44028e-08 | 5.44226e-08 | 1.3606 | 1.3607 |
| pfet_01v8_lvt | tt, 27 C | 0 | 0.17 | 1.22476e-09 | 1.22496e-09 | 1.5360 | 1.5356 |
| pfet_01v8_lvt | tt, 27 C | 0.2 | 0.22 | 1.07087e-09 | 1.07127e-09 | 1.4865 | 1.4864 |
| pfet_01v8_lvt | ss, -40 C | 0 | 0.38 | 3.29631e-10 | 3.29831e-10 | 1.5400 | 1.5399 |
| pfet_01v8_lvt | ss, -40 C | 0.2 | 0.43 | 2.80787e-10 | 2.81187e-10 | 1.4905 | 1.4915 |
| pfet_01v8_lvt | ff, 125 C | 0 | -0.08 | 5.01351e-09 | 5.01431e-09 | 1.5496 | 1.5495 |
| pfet_01v8_lvt | ff, 125 C | 0.2 | -0.03 | 4.52722e-09 | 4.52822e-09 | 1.5004 | 1.5004 |

gm/ID agrees within 0.1% at every point (the file has each pair). At the tt point with VSB = 0 the same run also takes n from the gate voltage that moves ID by a decade, gds from two drain voltages 10 mV apart, and the gate and drain capacitances from the imaginary part of the gate and drain source currents at 1 kHz, with the other node held.

| device | n over the decade, table | second run | gds, table (S) | second run | cgg, table (F) | second run | cdd, table (F) | second run |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1.3488 | 1.3487 | 1.673e-08 | 1.673e-08 | 1.964e-14 | 1.964e-14 | 3.163e-15 | 3.163e-15 |
| pfet_01v8_lvt | 1.4853 | 1.4861 | 1.195e-09 | 1.196e-09 | 1.037e-14 | 1.037e-14 | 1.792e-15 | 1.792e-15 |

All lie well inside the tests' limits. cdg and csg are not compared with a second run here. The stack phase that the sizing builds from them is compared with the attempt bench instead (doc/window.md), within 1 degree for three sizings. The VSB axis reaches forward bias for the n-well law of the body structure, and the sweeps of the second run cover 0 and 0.2 V only. The capacitance check found that BSIM4's own cgg leaves out the overlap capacitances, 13% of the NMOS gate's total here, so the tables add them. At the current that the table's ispec_sq gives for an inversion coefficient of 2, the same run finds gm n_wi UT / id = 0.4991 for the NMOS and 0.4996 for the PMOS, against 0.5, where a factor of 2 in the specific current would give 0.62 or 0.39. tests/test_plots.py checks the gm/ID figures of the next section the same way, from a fine sweep of each core device at its own size, and holds the plotted curves to the table columns they draw.

## The fall of gm/ID with current

The PMOS lvt model's gm/ID falls with current even where the device is still near weak inversion. build/plots/gm_id_fall.png shows it beside the NMOS for the transconductor's first-cut core devices (design/gm_cell.toml: MN1 and MN2 at W/L = 16/0.5 um, MP1 and MP2 at 32/0.5 um, four units each), at |VDS| = 0.2 V and VSB = 0. The figures are from `make plots` on the tables of 2685f64.

| device | corner | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| nfet_01v8_lvt, 16/0.5 um | tt | 33.69 to 27.67, 17.9% | 26.82 to 23.42, 12.7% | 20.43 to 18.46, 9.6% |
| | ss | 18.1% | 12.9% | 9.7% |
| | ff | 17.6% | 12.5% | 9.5% |
| pfet_01v8_lvt, 32/0.5 um | tt | 25.75 to 19.53, 24.2% | 23.02 to 17.03, 26.0% | 18.61 to 14.80, 20.5% |
| | ss | 24.5% | 25.7% | 20.0% |
| | ff | 23.9% | 26.3% | 21.0% |

Each cell gives gm/ID (1/V) at 0.1 uA and at 3 uA and the fall between them, 100 (1 - gm/ID(3 uA) / gm/ID(0.1 uA)). The PMOS falls about twice as far as the NMOS at 27 C. At 3 uA the first-cut sizes put the NMOS at an inversion coefficient of 0.11 (27 C) to 0.14 (-40 C) and the PMOS at 0.49 to 0.73, from the tables' ispec_sq at tt. The ACM law alone would lower gm/ID by about 11% at an inversion coefficient of 0.14, so part of each fall is moderate inversion, and wider devices are needed before either stack stays in weak inversion up to 3 uA.
