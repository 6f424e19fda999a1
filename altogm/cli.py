import argparse
import os
import sys
import tempfile
from pathlib import Path

from altogm import record as records

DEFAULT_RECORD = "design/gm_cell.toml"
STRUCTURES = ("letter", "regulated", "body", "cascode", "lead")   # as altogm.sizing.STRUCTURES, which loads numpy
CELLS = ("transconductor", "bias_generator")


def _write_text(path, text):
    # write beside the target and rename, so that a failure keeps the old file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=path.suffix)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def _netlists(record_path, cells):
    """Each cell's netlist from the record, all rendered before any is written."""
    from altogm import generator, netlists
    texts = {}
    if "transconductor" in cells:
        texts["transconductor"] = netlists.render_transconductor(records.load(record_path), record_path)
    if "bias_generator" in cells:
        texts["bias_generator"] = netlists.render_bias_generator(generator.read(record_path), record_path)
    return texts


def _cells(arguments):
    return [cell for cell in CELLS if cell in (arguments.cell or CELLS)]


def netlist(arguments):
    out = Path(arguments.out)
    for cell, text in _netlists(arguments.record, _cells(arguments)).items():
        _write_text(out / f"{cell}.spice", text)
        print(f"altogm: wrote {out / cell}.spice")


def schematic(arguments):
    from altogm import schematics
    out = Path(arguments.out)
    cells = _cells(arguments)
    if arguments.check:
        folder = Path(arguments.work) if arguments.work else out / "check"
        given = {}
        for path in arguments.netlist or ():
            if Path(path).stem not in cells:
                raise schematics.SchematicError(f"--netlist {path} is named after no cell that is checked "
                                                f"({', '.join(cells)})")
            given[Path(path).stem] = Path(path)
        for cell in cells:
            if cell not in given:
                given[cell] = folder / "record" / f"{cell}.spice"
                _write_text(given[cell], _netlists(arguments.record, [cell])[cell])
            schematics.compare(out / f"{cell}.sch", given[cell], folder / cell, cell=cell,
                               say=lambda line: print(f"altogm: {line}"))
        return

    from altogm import generator
    views = {}
    if "transconductor" in cells:
        design = records.load(arguments.record)
        views["transconductor.sch"] = schematics.render_schematic(design, arguments.record)
        views["transconductor.sym"] = schematics.render_symbol(design, arguments.record)
    if "bias_generator" in cells:
        parts = generator.read(arguments.record)
        views["bias_generator.sch"] = schematics.render_generator_schematic(parts, arguments.record)
        views["bias_generator.sym"] = schematics.render_generator_symbol(arguments.record)
    for name, text in views.items():
        _write_text(out / name, text)
        print(f"altogm: wrote {out / name}")


def layout(arguments):
    from altogm import kit
    from altogm.layout import transconductor
    design = records.load(arguments.record)
    if arguments.png:
        kit.layer_properties()          # before anything is written
    target = Path(arguments.out) / "transconductor.gds"
    plans = transconductor.write(design, target)
    for kind, rows in plans.items():
        for plan in rows:
            devices = sorted({gate for gate in plan.gates if gate})
            lengths = "/".join(str(l) for l in dict.fromkeys(l for l, gate in zip(plan.lengths, plan.gates) if gate))
            print(f"altogm: {kind} row of {' and '.join(devices)}, {len(plan.gates)} gates, "
                  f"w {plan.w} nm, l {lengths} nm")
    print(f"altogm: wrote {target}")
    if arguments.png:
        from altogm.layout import view
        print(f"altogm: wrote {view.write_png(target, arguments.png)}")


def tables(arguments):
    from altogm import devices, kit
    out = Path(arguments.out)
    corners = tuple(arguments.corners.split(","))
    unknown = [corner for corner in corners if corner not in devices.CORNERS]
    if unknown:
        raise devices.TableError(f"unknown corner {', '.join(unknown)} (known: {', '.join(devices.CORNERS)})")
    library = kit.model_library()
    design = records.load(arguments.record) if arguments.plot else None
    jobs = arguments.jobs or devices.default_jobs()
    wanted = [out / devices.table_name(device, corner, temperature)
              for device in devices.DEVICES for corner in corners for temperature in devices.TEMPERATURES]
    if arguments.plot and all(path.exists() for path in wanted):
        print(f"altogm: plotting the tables in {out}")
    else:
        floor = devices.measure_floor(library, corners, jobs) if arguments.floor else None
        written, seconds = devices.build(out, library, corners, jobs, mismatch=not arguments.no_mismatch)
        print(f"altogm: {len(written)} tables in {out}, "
              + ", ".join(f"{step} {value:.1f} s" for step, value in seconds.items()))
        if floor is not None:
            after = devices.measure_floor(library, corners, jobs)
            mean = (floor + after) / 2
            lines = [f"floor {mean:.2f} s: one bare model load per corner, {len(corners)} side by side on "
                     f"{jobs} cores, {floor:.2f} s before the build and {after:.2f} s after"]
            lines += [f"{step} {value:.2f} s, {value / mean:.2f} times the floor" for step, value in seconds.items()]
            (out / "timing.txt").write_text("\n".join(lines) + "\n")
            for line in lines:
                print(f"altogm: {line}")
    if arguments.plot:
        from altogm import plots
        written = plots.write_plots(out, Path(arguments.plots), design)
        print(f"altogm: {len(written)} plots in {arguments.plots}")


def _ibias(text):
    try:
        low, high = (float(part) * 1e-6 for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two currents in uA, such as 0.1,3") from None
    return low, high


def _work(arguments):
    return Path(getattr(arguments, "work", None) or Path("build") / "size" / arguments.structure)


def _leakage_screen(folder):
    """MP10's candidates off at ff, 125 C, 1.8 V in one ngspice run, for the sizing of a shared vpos."""
    from altogm import leakage, sizing

    def leak(sizes):
        print(f"altogm: {len(sizes)} candidates of MP10 off in {folder}")
        found = leakage.measure(sizes, 1.8 - sizing.SHARED_LEAKAGE_VDS, folder, supplies=(1.8,))
        return {name: current for name, (current, _, _) in found.items()}
    return leak


def _sized(arguments):
    from altogm import devices, sizing
    if arguments.kit not in records.KITS:
        raise records.RecordError(f"kit '{arguments.kit}' is not a kit this tool knows (known: {', '.join(records.KITS)})")
    low, high = arguments.ibias
    sizing.check_request(low, high)
    rank = getattr(arguments, "rank", 1)
    if rank != 1 and arguments.structure != "lead":
        raise ValueError(f"--rank {rank}: only the lead structure's search ranks more than one sizing")
    tables = devices.load_tables(arguments.tables)
    print(f"altogm: sizing for Ibias {low * 1e6:g} to {high * 1e6:g} uA from the tables in {arguments.tables}")
    avt = {model: sizing.mismatch_sigma(arguments.tables, model) for model in devices.DEVICES}
    leak = _leakage_screen(_work(arguments) / "screen") if arguments.structure == "lead" else None
    result = sizing.search(tables, low, high, avt, report=lambda line: print(f"altogm: {line}"),
                           structure=arguments.structure, leak=leak, rank=rank)
    return tables, result, low, high, avt


def size(arguments):
    tables, result, low, high, avt = _sized(arguments)
    _write_record(arguments, tables, result, low, high, avt, arguments.out, _work(arguments))


def _write_record(arguments, tables, result, low, high, avt, out, work):
    """Evaluate a sizing, run its pass devices off, and write its record, which must load before it replaces the
    one at `out`."""
    from altogm import generator, leakage, sizing
    figures, rows = sizing.evaluate(tables, result, low, high, avt)
    filters = sizing.filter_corners(tables)
    drawn = None
    if result.structure.name == generator.STRUCTURE:
        parts, sized = generator.size(tables, result, figures, high)
        generator.adopt_pass_devices(result, parts, sized, low)
        print("altogm: the bias generator's loops from the tables")
        loops = generator.loop_figures(tables, result, parts)
        vpos = generator.vpos_figures(tables, result, parts, figures)
        drawn = generator.record_tables(parts, sized) + generator.figure_tables(loops, vpos, parts)
    hot = [figure for figure in figures if (figure["corner"], figure["temperature"]) == (leakage.CORNER,
                                                                                         leakage.TEMPERATURE)]
    print(f"altogm: off-state leakage of {', '.join(sizing.pass_devices(result))} in {work / 'leakage'}")
    leaks = leakage.measure(sizing.pass_devices(result), hot[0]["vrep_bottom"], work / "leakage")
    ranges = sizing.output_range(tables, result)
    for line in sizing.report_lines(result, figures, rows, filters, leaks, ranges):
        print(f"altogm: {line}")
    if drawn is not None:
        for line in generator.report_lines(loops, vpos, parts):
            print(f"altogm: {line}")
    text = sizing.record_text(result, figures, rows, filters, leaks, low, high, arguments.kit, arguments.tables,
                              ranges, drawn)
    with tempfile.TemporaryDirectory() as folder:
        # the record must load before it replaces the earlier one
        trial = Path(folder) / "gm_cell.toml"
        trial.write_text(text)
        records.load(trial)
    _write_text(out, text)
    print(f"altogm: wrote {out}")


def rank(arguments):
    """The lead structure's search once, and a record for each sizing it ranks."""
    if arguments.count < 1:
        raise ValueError(f"--count must be 1 or more, not {arguments.count}")
    arguments.structure, arguments.rank = "lead", arguments.count
    tables, result, low, high, avt = _sized(arguments)
    out = Path(arguments.out)
    for ranked in result.ranked[:arguments.count]:
        number = ranked.window["rank"]
        print(f"altogm: rank {number} of {len(result.ranked)}")
        _write_record(arguments, tables, ranked, low, high, avt, out / f"rank_{number}" / "gm_cell.toml",
                      out / f"rank_{number}")


def pick(arguments):
    """Each ranked record on the attempt bench at every condition, and the one that meets every row with the greatest
    least margin."""
    from altogm import attempt as bench, pick as picking
    folder = Path(arguments.out)
    paths = [Path(path) for path in arguments.records] or sorted(
        folder.glob("rank_*/gm_cell.toml"), key=lambda path: int(path.parent.name.removeprefix("rank_")))
    if not paths:
        raise ValueError(f"no records to pick from: none named and none at {folder}/rank_*/gm_cell.toml")
    designs = [records.load(path) for path in paths]
    biases = [bench.bias_of(design) for design in designs]
    outcomes = []
    for number, (path, design, bias) in enumerate(zip(paths, designs, biases), 1):
        rank_of = records.read_toml(path, records.RecordError).get("ranking", {}).get("rank", number)
        where = path.parent / "attempt"
        print(f"altogm: rank {rank_of}: attempt bench of {path} in {where} ({number} of {len(paths)})", flush=True)
        points = bench.simulate(design, bias, where, jobs=arguments.jobs or None,
                                say=lambda line: print(f"altogm: {line}", flush=True))
        found = bench.figures(points, bias)
        _write_text(where / "attempt.tsv", bench.table_text(found, bias.structure, design))
        outcomes.append(picking.outcome(rank_of, path, found, bias.structure))
    chosen = picking.choose(outcomes)
    lines = list(picking.summary(outcomes, chosen))
    _write_text(folder / "pick.tsv", picking.table_text(outcomes, chosen))
    _write_text(folder / "summary.txt", "".join(line + "\n" for line in lines))
    for line in lines:
        print(f"altogm: {line}")
    print(f"altogm: wrote {folder / 'pick.tsv'}")


def window(arguments):
    from altogm import devices, sizing
    tables, result, low, high, avt = _sized(arguments)
    figures, rows = sizing.evaluate(tables, result, low, high, avt)
    for line in list(sizing.report_lines(result, figures, rows, sizing.filter_corners(tables)))[:5]:
        print(f"altogm: {line}")


def predict(arguments):
    from altogm import attempt as bench, devices, letter_laws, prediction
    design = records.load(arguments.record)
    structure = bench.bias_of(design).structure
    tables = devices.load_tables(arguments.tables)
    out = Path(arguments.out)
    print(f"altogm: prediction bench of {arguments.record} in {out}, one ngspice run for each corner")
    simulated = prediction.simulate(design, out, structure=structure, jobs=arguments.jobs)
    predicted = prediction.predict(design, tables, structure=structure)
    errors, misses = prediction.compare(predicted, simulated, design["MN1"].units)
    _write_text(out / "prediction.tsv", prediction.table_text(predicted, simulated, design))
    listed = prediction.listed_figures(arguments.pending)
    for line in prediction.summary(errors, misses, listed):
        print(f"altogm: {line}")
    faults = prediction.held_to_rows(errors, misses, listed)
    for fault in faults:
        print(f"prediction: {fault} ({arguments.pending})", file=sys.stderr)

    # LETTER'S LAWS
    pair = letter_laws.fit_pair(design, tables, structure)
    gm = letter_laws.gm_rows(pair, simulated)
    folder = out / "laws"
    print(f"altogm: letter's laws bench in {folder}, one ngspice run at {letter_laws.CORNER}, "
          f"{letter_laws.TEMPERATURE} C")
    transfer = letter_laws.transfer_rows(pair, letter_laws.simulate(design, folder, structure))
    _write_text(out / "laws.tsv", letter_laws.table_text(gm, transfer))
    for line in letter_laws.summary(gm, transfer, folder):
        print(f"altogm: {line}")
    print(f"altogm: wrote {out / 'laws.tsv'}")
    if arguments.png:
        print(f"altogm: wrote {letter_laws.plot(gm, transfer, arguments.png)}")
    return 1 if faults else 0


def attempt(arguments):
    from altogm import attempt as bench, devices

    def chosen(text, known, noun, convert):
        try:
            values = tuple(convert(value) for value in text.split(","))
        except ValueError:
            raise bench.AttemptError(f"unparsed {noun} list '{text}' (known: {', '.join(map(str, known))})") from None
        unknown = [str(value) for value in values if value not in known]
        if unknown:
            raise bench.AttemptError(f"unknown {noun} {', '.join(unknown)} (known: {', '.join(map(str, known))})")
        if len(set(values)) != len(values):
            raise bench.AttemptError(f"{noun} list '{text}' names one twice")
        return values

    corners = chosen(arguments.corners, devices.CORNERS, "corner", str)
    supplies = chosen(arguments.supplies, bench.SUPPLIES, "supply", float)
    temperatures = chosen(arguments.temperatures, devices.TEMPERATURES, "temperature", int)
    design = records.load(arguments.record)
    bias = bench.bias_of(design)
    out = Path(arguments.out)
    print(f"altogm: attempt bench of {arguments.record} ({bias.structure.name}) in {out}, one ngspice run for each "
          f"corner and supply")
    points = bench.simulate(design, bias, out, corners=corners, supplies=supplies, temperatures=temperatures,
                            jobs=arguments.jobs or None, say=lambda line: print(f"altogm: {line}"))
    found = bench.figures(points, bias)
    lines = list(bench.summary(found, bias))
    _write_text(out / "attempt.tsv", bench.table_text(found, bias.structure, design))
    _write_text(out / "summary.txt", "".join(line + "\n" for line in lines))
    for line in lines:
        print(f"altogm: {line}")
    if arguments.png:
        print(f"altogm: wrote {bench.plot(points, bias, arguments.png)}")


def half_cap(arguments):
    import subprocess
    import tomllib
    from altogm import attempt as bench, kit
    design = records.load(arguments.record)
    bias = bench.bias_of(design)
    if not bias.structure.shared:
        raise bench.AttemptError(f"{arguments.record} is the {bias.structure.name} structure, and the "
                                 "half_integrator_cap patch halves the load of the lead structure's bench only")
    rows = bench.read_table(arguments.table, design)
    before = bench.worst(rows, "phase_deg", value=lambda row: abs(row["phase_deg"] + 90))
    corner, vdd, temperature = before["corner"], before["vdd_v"], int(before["temp_c"])
    copy = Path(arguments.copy).resolve()
    patched = copy / "altogm" / "attempt.py"
    if not patched.is_file():
        raise bench.AttemptError(f"no {patched}; `make half-cap` copies the tree and patches it there")
    if patched.read_text() == Path(bench.__file__).read_text():
        raise bench.AttemptError(f"{patched} is the product's own; the patch did not take")
    limits = [row for row in tomllib.loads(Path(arguments.limits).read_text())["spec"] if row["name"] == "phase_at_ugf"]
    if len(limits) != 1:
        raise bench.AttemptError(f"{arguments.limits} holds {len(limits)} phase_at_ugf rows, not one")
    low, high = limits[0]["min"], limits[0]["max"]

    # the copy's own altogm runs the bench, on the product's record so that the table names it
    record = Path(arguments.record).resolve()
    out = copy / "build" / "attempt"
    print(f"altogm: half_integrator_cap: the patched bench in {copy} at {corner}, {vdd:g} V, {temperature} C, the phase "
          f"row's worst condition in {arguments.table}", flush=True)
    command = [sys.executable, "-m", "altogm.cli", "attempt", "--record", str(record), "--out", str(out),
               "--corners", corner, "--supplies", f"{vdd:g}", "--temperatures", str(temperature)]
    result = subprocess.run(command, cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)))
    if result.returncode != 0:
        raise bench.AttemptError(f"the patched bench in {copy} exited with {result.returncode}")
    product = bench.lead_deck(records.load(record), bias, corner, vdd, kit.model_library(),
                              temperatures=(temperature,))
    if (out / f"{corner}_{vdd:g}v" / "deck.sp").read_text() == product:
        raise bench.AttemptError(f"the patched bench in {copy} wrote the product's own deck")
    after = bench.read_table(out / "attempt.tsv", design, (corner,), (vdd,), (temperature,))[0]
    shift = after["phase_deg"] - before["phase_deg"]
    caught = not low <= after["phase_deg"] <= high
    print(f"altogm: half_integrator_cap at {corner}, {vdd:g} V, {temperature} C: phase_at_ugf "
          f"{before['phase_deg']:.2f} deg before, {after['phase_deg']:.2f} deg after, a shift of {shift:+.2f} deg; "
          f"f_u {before['ugf_hz'] / 1e6:.3g} to {after['ugf_hz'] / 1e6:.3g} MHz; the row ({low:g} to {high:g} deg) "
          + ("catches it" if caught else "does not catch it"))


def agree(arguments):
    import time
    from altogm import agreement, attempt as bench, devices, sizing
    start = time.monotonic()
    design = records.load(arguments.record)
    out = Path(arguments.out)
    sizings = [agreement.chosen(arguments.record)] + agreement.variants(arguments.record, out)
    for variant in sizings[1:]:
        changes = ", ".join(f"{device} L {old:g} to {new:g} um" for device, (old, new) in variant.changes.items())
        print(f"altogm: wrote {variant.path} ({changes})")
    for variant in sizings:
        # what the bench and the tool read from each record, before the long part starts
        bench.bias_of(records.load(variant.path))
        sizing.result_of(variant.path)
    tables = devices.load_tables(arguments.tables)
    avt = {model: sizing.mismatch_sigma(arguments.tables, model) for model in devices.DEVICES}
    runs = len(devices.CORNERS) * len(bench.SUPPLIES)
    say = agreement.counted(runs * len(sizings), lambda line: print(f"altogm: {line}", flush=True))
    outcomes = []
    for variant in sizings:
        folder = out / variant.name
        print(f"altogm: {variant.name}: attempt bench of {variant.path} in {folder}, {runs} ngspice runs", flush=True)
        found = agreement.bench_figures(variant.path, folder, arguments.jobs or None,
                                        say=lambda line, name=variant.name: say(f"{name}: {line}"))
        measured = records.load(variant.path)
        _write_text(folder / "attempt.tsv", bench.table_text(found, bench.bias_of(measured).structure, measured))
        figures, rows = agreement.tool_figures(variant.path, tables, avt)
        outcomes.append(agreement.Outcome(variant, *agreement.compare(rows, found, figures,
                                                                      bench.bias_of(measured).structure)))
    for line in agreement.summary(outcomes):
        print(f"altogm: {line}")
    table = out / "agreement.tsv"
    _write_text(table, agreement.table_text(outcomes, design))
    rows = agreement.read_table(table, design)
    prefix = agreement.row_prefix(bench.bias_of(design).structure)
    for figure, listed in agreement.misses(rows).items():
        print(f"altogm: {figure} misses at {listed.count} of {len(rows)} sizings; its pending row: "
              f"{agreement.pending_line(figure, listed, prefix)}")
    print(f"altogm: wrote {table} in {time.monotonic() - start:.0f} s")


def generator(arguments):
    import time
    from altogm import generator_benches
    start = time.monotonic()
    benches = [name for name in arguments.benches.split(",") if name]
    known = generator_benches.BENCH_NAMES + generator_benches.LOOP_BENCHES
    unknown = [name for name in benches if name not in known]
    if unknown or not benches:
        raise ValueError(f"no bench {', '.join(unknown) or 'named'} (known: {', '.join(known)})")
    if arguments.jobs < 0:
        raise ValueError(f"--jobs must be 1 or more, or 0 for every core, not {arguments.jobs}")
    if arguments.jobs == 0:
        from altogm import devices
        arguments.jobs = devices.default_jobs()
    print(f"altogm: bias generator benches {', '.join(benches)} of {arguments.record} in {arguments.out}, "
          f"{arguments.jobs} side by side", flush=True)
    _, lines, faults = generator_benches.run(arguments.record, arguments.out, benches, arguments.jobs,
                                             say=lambda line: print(f"altogm: {line}", flush=True))
    for line in lines:
        print(f"altogm: {line}")
    from altogm import generator as drawn
    for line in drawn.recorded_lines(arguments.record):
        print(f"altogm: {line}")
    for fault in faults:
        print(f"generator: {fault}", file=sys.stderr)
    print(f"altogm: {len(faults)} faults in {time.monotonic() - start:.0f} s")
    return 1 if faults else 0


def offset(arguments):
    import time
    from altogm import devices, offset as bench
    start = time.monotonic()
    conditions = bench.parse_samples(arguments.samples)
    runs = bench.plan_runs(conditions, arguments.per_run, arguments.seed)
    if arguments.jobs < 0:
        raise ValueError(f"--jobs must be 1 or more, or 0 for every core, not {arguments.jobs}")
    jobs = arguments.jobs or devices.default_jobs()
    design = bench.read_bench(arguments.record)
    out = Path(arguments.out)
    # the tool's figures first, so that a missing table stops the command before the runs
    tool = bench.tool_figures(design, arguments.tables, conditions)
    print(f"altogm: offset bench of {arguments.record} in {out}, "
          + ", ".join(f"{item.count} samples at {item.corner}, {item.temperature} C" for item in conditions)
          + f", {len(runs)} ngspice runs of up to {arguments.per_run}, {jobs} side by side", flush=True)
    found = bench.simulate(design, runs, out / "runs", jobs, say=lambda line: print(f"altogm: {line}", flush=True))
    rows = bench.summarize(found, tool, conditions)
    _write_text(out / "offset.tsv", bench.table_text(found, design))
    _write_text(out / "summary.tsv", bench.summary_text(rows, design))
    for line in bench.summary_lines(rows):
        print(f"altogm: {line}")
    misses = sum(not row["tool_meets"] for row in rows)
    print(f"altogm: the tool misses the bench at {misses} of {len(rows)} conditions; wrote {out / 'offset.tsv'} and "
          f"{out / 'summary.tsv'} in {time.monotonic() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altogm", description="gm_cell sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render the SPICE netlists from the design record")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="netlist")
    command.add_argument("--cell", action="append", choices=CELLS, help="render this cell alone (default: every cell)")
    command.set_defaults(run=netlist)

    command = commands.add_parser("schematic", help="write the xschem schematic and symbol from the design record")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="build/xschem")
    command.add_argument("--check", action="store_true",
                         help="netlist the schematic in --out with xschem and match it to the netlist in netgen")
    command.add_argument("--netlist", action="append",
                         help="netlist to match, named after its cell (default: rendered from --record)")
    command.add_argument("--work", help="folder for the check's runs (default: --out/check)")
    command.add_argument("--cell", action="append", choices=CELLS,
                         help="write or check this cell alone (default: every cell)")
    command.set_defaults(run=schematic)

    command = commands.add_parser("layout", help="draw the layouts from the design record")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="build/gds")
    command.add_argument("--png", help="also write a picture of the layout here")
    command.set_defaults(run=layout)

    command = commands.add_parser("tables", help="build the device tables from batch ngspice sweeps")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--corners", default="tt,ss,ff")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs side by side (default: every core)")
    command.add_argument("--no-mismatch", action="store_true", help="skip the sigma(VT) samples")
    command.add_argument("--floor", action="store_true",
                         help="time one bare model load per corner before and after the build")
    command.add_argument("--plot", action="store_true", help="write PNGs of the tables")
    command.add_argument("--plots", default="build/plots")
    command.add_argument("--record", default=DEFAULT_RECORD, help="design record whose core devices the gm/ID fall shows")
    command.set_defaults(run=tables)

    for name, run, text in (("size", size, "size the cells and write the design record"),
                            ("window", window, "print the two-ended headroom and gain check alone")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--tables", default="build/tables")
        command.add_argument("--ibias", type=_ibias, default=(0.1e-6, 3e-6), help="least,greatest in uA")
        command.add_argument("--kit", default="sky130A")
        command.add_argument("--structure", default="letter", choices=sorted(STRUCTURES),
                             help="bias structure around the core (doc/window.md)")
        command.add_argument("--out", default=DEFAULT_RECORD)
        if name == "size":
            command.add_argument("--work", help="folder for the leakage runs (default: build/size/STRUCTURE)")
            command.add_argument("--rank", type=int, default=1,
                                 help="write the sizing of this place in the priority's order (lead structure only)")
        command.set_defaults(run=run)

    command = commands.add_parser("rank", help="search the lead structure once and write a record for each sizing "
                                               "it ranks, in the priority's order")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--ibias", type=_ibias, default=(0.1e-6, 3e-6), help="least,greatest in uA")
    command.add_argument("--kit", default="sky130A")
    command.add_argument("--count", type=int, default=12, help="records to write, the best first")
    command.add_argument("--out", default="build/pick", help="folder of rank_N/gm_cell.toml")
    command.add_argument("--work", help="folder for the leakage screen (default: build/size/lead)")
    command.set_defaults(run=rank)

    command = commands.add_parser("pick", help="run ranked records on the attempt bench and pick the one that meets "
                                               "every row with the greatest least margin")
    command.add_argument("records", nargs="*", help="records to run (default: OUT/rank_*/gm_cell.toml)")
    command.add_argument("--out", default="build/pick")
    command.add_argument("--jobs", type=int, default=0, help="bench runs side by side (default: every core)")
    command.set_defaults(run=pick)

    command = commands.add_parser("predict", help="compare the laws' gm with ngspice at every corner")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/prediction")
    command.add_argument("--pending", default="signoff/pending", help="the list whose design:prediction rows may miss")
    command.add_argument("--png", help="also plot gm/Ibias and the transfer under the letter's laws here")
    command.add_argument("--jobs", type=int, default=0, help="corner runs side by side (default: every corner)")
    command.set_defaults(run=predict)

    command = commands.add_parser("attempt", help="check a design record's structure on the schematic at every "
                                                  "corner, temperature and supply")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="build/attempt")
    command.add_argument("--corners", default="tt,ss,ff")
    command.add_argument("--supplies", default="1.2,1.5,1.8", help="comma-separated, in V")
    command.add_argument("--temperatures", default="-40,27,125", help="comma-separated, in C")
    command.add_argument("--png", help="also plot gm/Ibias against Ibias here")
    command.add_argument("--jobs", type=int, default=0, help="runs side by side (default: one per core, at most one "
                                                              "per corner and supply)")
    command.set_defaults(run=attempt)

    command = commands.add_parser("half-cap", help="the half_integrator_cap fault: run a patched copy's attempt bench "
                                                   "at the phase row's worst condition of an unpatched run")
    command.add_argument("--record", default="design/lead.toml", help="a lead record")
    command.add_argument("--table", default="build/attempt_lead/attempt.tsv", help="the unpatched run's attempt.tsv")
    command.add_argument("--copy", default="build/faults/half_integrator_cap", help="the patched copy of the tree")
    command.add_argument("--limits", default="signoff/gm_cell.limits.toml")
    command.set_defaults(run=half_cap)

    command = commands.add_parser("agree", help="the tool's spread and phase against the attempt bench at the record "
                                                "and at two other lengths of the N stack")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/agreement")
    command.add_argument("--jobs", type=int, default=0, help="bench runs side by side (default: every core)")
    command.set_defaults(run=agree)

    command = commands.add_parser("generator", help="run the bias generator's benches at every condition and hold "
                                                    "their figures to the limits")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="build/generator")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs side by side (default: every core)")
    command.add_argument("--benches", default="supply,vpos_step,power_up,loop_break,integrator,follower_drift",
                         help="comma-separated: supply, vpos_step, power_up, and loop_break, integrator and "
                              "follower_drift from altogm.loop_bench")
    command.set_defaults(run=generator)

    command = commands.add_parser("offset", help="Monte Carlo of the core's and the replica's input offset with the "
                                                 "kit's mismatch, against the tool's 3 sigma")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="build/offset")
    command.add_argument("--samples", default="tt:27:200,ss:-40:100,ff:125:100",
                         help="corner:temperature:count, comma-separated")
    command.add_argument("--per-run", type=int, default=25, help="samples in one ngspice run")
    command.add_argument("--seed", type=int, default=20261223, help="run k draws with seed SEED + k")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs side by side (default: every core)")
    command.set_defaults(run=offset)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except records.RecordError as error:
        print(f"altogm: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as error:
        print(f"altogm {arguments.command}: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
