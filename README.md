# alto-gm

gm_cell is the current-efficient transconductor of Serdijn et al., "Current-efficient CMOS transconductor for continuous-time gm-C filters" (Electronics Letters, 1997), with its one-current bias and tuning generator, built on sky130 from nfet_01v8_lvt and pfet_01v8_lvt. It runs from 1.2 to 1.8 V over -40 to 125 C and is tuned by one current, Ibias, from 0.1 to 3 uA. altogm is the Python tool that sizes the cells from its own device tables with the letter's laws and writes one design record, design/gm_cell.toml, from which their netlists, schematics and layouts are built.

The specification is locked in signoff/gm_cell.limits.toml. Everything not met yet is listed, with its reason, in signoff/pending.

## On a fresh machine

    make            # virtual environment in .venv, then the device tables, the design records, the netlists, the schematics and the layout under build/
    make check      # the prediction check, the attempt bench, the bias generator's benches, pytest and the schematic check, then `signoff run signoff/gm_cell.toml`, then signoff/pending

`make tables` builds the device tables in build/tables (doc/devices.md), `make record` sizes the cells, runs MP7 and MP10 off at ff, 125 C in ngspice for their leakage, and renews the committed design/gm_cell.toml (doc/sizing.md), `make predict` compares the tool's gm, gain and vrep with ngspice at every corner and temperature and prints the letter's weak- and strong-inversion laws against ngspice at tt, 27 C (build/prediction/laws.tsv, build/plots/laws.png), `make attempt` runs the record's structure on the schematic at every corner, temperature and supply (build/attempt). The tables that `make predict` and `make attempt` write name the record and its SHA-256, and the tests refuse a table of another record.

`make attempts` sizes and runs the four structures of doc/window.md into build/window (the cascode search takes about 5 minutes), `make agree` holds the tool's spread and phase to the attempt bench at the record and at two other lengths of its N stack (build/agreement, doc/window.md), `make generator` runs the bias generator's benches in benches/bias_generator (the supply current at every corner, supply and temperature, vpos after 10% Ibias steps with settle low and high, power-up at ss, -40 C and ff, 125 C, the loop-break margins of both loops, the integrator on the real vpos and the follower's drift on 30 mismatch samples) with JOBS runs side by side, every core when JOBS is empty, and writes their tables in build/generator (doc/bias_generator.md). It fails when the supply current passes 2.2 uA, an overshoot passes 25%, a loop's margin falls under 60 deg, the integrator's phase leaves -90 +- 3 deg, the follower's drift share passes 1%, vpos or vm ends a power-up more than 1 mV from its operating point, or a run fails. `make plots` draws the tables' gm/ID curves in build/plots for the core devices of the design record, `make netlist` renews the committed netlists of the transconductor and the bias generator in netlist/ from the record, `make schematic` renews the committed schematics and symbols of both cells in xschem/, and `make layout` writes build/gds/transconductor.gds with a picture of it in build/plots/transconductor.png. `bash .ci/run` is what CI runs: it installs the system packages that a fresh machine lacks and runs both commands with an empty HOME. PDK_ROOT must name the folder that holds sky130A, and .ci/run stops with a message when it is not set.

## Attempt 5

design/lead.toml is attempt 5 of doc/window.md, the lead structure: cascoded stacks with a lead capacitor in every core unit, the core on the replica's own vpos fed by MP10 alone, and composite MP8 and MP9. It meets all six binding rows on the schematic and is the chosen point, which part 6 of the plan carries into design/gm_cell.toml and the views. `make` rebuilds it with `altogm size --structure lead --rank LEAD_RANK`, where LEAD_RANK (Makefile) is the place of the bench's pick in the search's order, and signoff's rebuilt check holds the committed copy to it.

- `make rank` searches the lead structure once (about 7 minutes and 1.8 GB) and writes a record for each of the twelve pairs of stacks it ranks, in build/pick/rank_N.
- `make pick` runs each of them on the attempt bench at every condition and prints the pick, the sizing that meets every row with the greatest least margin, in build/pick/pick.tsv.
- `make attempt-lead` runs design/lead.toml on the attempt bench (build/attempt_lead).
- `make offset` runs the Monte Carlo offset bench of its core and replica with the kit's mismatch (benches/offset, build/offset), 200 samples at tt, 27 C and 100 each at ss, -40 C and ff, 125 C, against the tool's figure.
- `make agree-lead` holds the tool's spread and phase to the attempt bench at design/lead.toml and two other N stack lengths (build/agreement_lead).
- `make half-cap` copies the committed tree to build/faults/half_integrator_cap, applies tests/faults/half_integrator_cap.patch, a deliberate test bug that halves the integrator's load, and runs the copy's bench at the phase row's worst condition of `make attempt-lead`. It prints the shift and changes nothing outside the copy.

`altogm schematic` and `altogm layout` stop on a cascoded record, whose views are not drawn yet, and `altogm netlist` draws its cascodes and lead capacitors.

## Schematics

`altogm schematic` writes the xschem schematics and symbols of the transconductor and the bias generator from the same design record as their netlists, and `altogm netlist` writes both netlists. Each cell can be written alone with `--cell`, which a record without [bias_generator] tables needs, because either command otherwise stops on it with the missing field and leaves the earlier files as they were. Each unit of MN1, MN2, MP1 and MP2 is its own instance of the kit's nfet_01v8_lvt or pfet_01v8_lvt symbol with its device's W and L, nf=1 and the netlist's junction areas (ad, as, pd, ps). Each unit's stack is drawn as a column between the vpos and vss rails, with its bulk wired to the rail and the other nets joined by labels. The symbol's pins are in the order of the netlist's .subckt line (in, out, vbn, vbp, vpos, vss).

The bias generator's schematic has one column for each section of its netlist and one row for each device, with every unit an instance of its own named as in the netlist (XMN7_0 to XMN7_7). Each FET pin and each plate of a cap_mim_m3_1 unit ends on a label of its net. Its symbol's pins follow the .subckt line:

| pin | direction |
|---|---|
| ibias | in |
| vpos | out |
| vm | out |
| vrep | out |
| vnw | in |
| vdd | inout |
| vss | inout |

`altogm schematic --check`, run by `make test` after pytest, netlists the schematic with xschem under the kit's xschemrc and matches it to the Jinja2 netlist in netgen with the kit's set-up. Only netgen's unique match passes. The check runs for both cells. netgen drops ad, as, pd and ps and pairs ports by name, so the check then compares the port order and every instance's parameters itself. The kit's MIM capacitor is a subcircuit, which netgen takes as a black box with its w and l, and its units are held to w and l alone, with MF and m at 1. A missing tool, netlist or report fails the check. xschem is run with top_is_subckt set, because its top level is otherwise written as a commented .subckt that netgen can't see.

## Sign-off

Sign-off is the machine's `signoff` command, run whole by `make check`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on signoff/pending, so the design is not finished. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

## Tools

These come with the machine and are not installed by the project:

| tool | used for |
|---|---|
| ngspice | simulation (signoff's benches, altogm's device sweeps) |
| Magic | extraction and DRC, through signoff |
| netgen | LVS, through signoff, and the schematic check |
| KLayout | DRC through signoff; its Python module klayout.db is also installed from PyPI |
| xschem | schematics and symbols, and their netlists for the schematic check |
| OpenVAF | the Verilog-A model |
| signoff | the project's sign-off |
| sky130A under $PDK_ROOT | models, rules and extraction decks |

Python packages are pinned in requirements.txt and come from PyPI as named. laygo2 0.6.9 declares no dependencies, so numpy, matplotlib, PyYAML and gdspy (which builds from source, hence g++) are listed beside it.

## Layout

The contact and diffusion sizes that both the layout and the netlists' junction areas use are in altogm/kit.py, with the paths into the kit. The layouts are drawn with laygo2 on our own sky130 technology in altogm/layout: the layer map, a 10 nm placement grid, met1/met2 and met2/met3 routing grids, and templates for MOS rows (units in a line with a dummy at each end, gate straps on li1 and met1), tap guard rings (p+ around NMOS, n+ in the n-well around PMOS) and vias.

Every unit of the transconductor is one finger, as in the netlist, and every row ends in a dummy at each side. A stack whose triode and saturated devices share one W, wide enough for three met2 tracks over the row (1.65 um or more), sits in one row with its units in ABBA order and each gate at its own device's L. Otherwise each device gets a row of its own, both rows centred on one axis, with the rail and out tracks between them and the middle node on a met1 bar. A dummy is as long as its neighbour up to 1 um, and its gate and both sides are on the net of the column it shares. With an odd unit count one end of a row is on out, so that dummy adds its load to out. A size off the 5 nm grid stops the generator with a LayoutError that names the device.

klayout.db is used after laygo2's GDS export, in altogm/layout/export.py, for two mends. laygo2 0.6.9's gdspy writer puts pin texts on layer 0/0, where Magic and KLayout attach them to nothing, so each text is moved onto the label layer of its pin's metal. The same writer takes our nm integers for um, so the layout is scaled by 1/1000. The tests also read the GDS with klayout.db, and altogm/layout/view.py draws the layout's picture with klayout.lay.

## P well

The record's [transconductor] table may set p_well, the net of the bulks of MP1 and MP2. It is "vpos" when the key is absent, which is the design as drawn today, or "vnw" for a separate n-well bias of the P stack (forward body bias at cold, reverse at hot). Any other value stops altogm with a RecordError that names transconductor.p_well.

With "vnw" the netlist's .subckt line and the symbol's pins are in, out, vbn, vbp, vpos, vnw and vss, and in the schematic each unit's P bulk bus leaves the vpos rail for a vnw label. In the layout the P stack's n+ ring and its n-well are on vnw, with its label on the met2 of the ring's left tap pad. The vpos track then stops at the outer columns, clear of both pads, and its pin spans the MP1 row's columns. The P sources stay on vpos. The committed record uses "vnw" (the body structure of doc/window.md), and the ports of [[cell]] transconductor in signoff/gm_cell.toml list it. With "vpos" every view is as it was before the option existed.

## Repository

| path | holds |
|---|---|
| altogm/ | the tool, with templates/ for Jinja2 and layout/ for the laygo2 technology and generators |
| design/ | the design records (gm_cell.toml, and attempt 5's lead.toml), written by `altogm size` and held to a rebuild by signoff |
| netlist/ | generated netlists, committed and held to a rebuild by signoff |
| xschem/ | generated schematics and symbols, committed and held to a rebuild by signoff |
| signoff/ | gm_cell.toml, the locked limits and pending |
| tests/ | pytest suites, with cases/ for our own inputs and faults/ for deliberate test bugs that signoff plants in a copy |
| doc/ | design notes: devices.md, sizing.md, window.md, performance.md, design_review.rst and ci_time.md |
| build/ | everything built, never committed |
