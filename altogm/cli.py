import argparse
import os
import sys
import tempfile
from pathlib import Path

from altogm import record as records

DEFAULT_RECORD = "design/gm_cell.toml"


def _write_text(path, text):
    # write beside the target and rename, so that a failure keeps the old file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=path.suffix)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def netlist(arguments):
    from altogm import netlists
    design = records.load(arguments.record)
    target = Path(arguments.out) / "transconductor.spice"
    _write_text(target, netlists.render_transconductor(design, arguments.record))
    print(f"altogm: wrote {target}")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altogm", description="gm_cell sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render the SPICE netlists from the design record")
    command.add_argument("--record", default=DEFAULT_RECORD)
    command.add_argument("--out", default="netlist")
    command.set_defaults(run=netlist)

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

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except records.RecordError as error:
        print(f"altogm: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as error:
        print(f"altogm {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
