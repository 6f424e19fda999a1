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
    from altogm.layout import transconductor
    design = records.load(arguments.record)
    target = Path(arguments.out) / "transconductor.gds"
    plans = transconductor.write(design, target)
    for kind, plan in plans.items():
        print(f"altogm: {kind} row of {len(plan.gates)} gates, w {plan.w} nm, l {plan.l} nm")
    print(f"altogm: wrote {target}")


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
    command.set_defaults(run=layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except records.RecordError as error:
        print(f"altogm: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"altogm {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
