from pathlib import Path

from altogm import devices, kit
from altogm.prediction import _device, read_echoes

SUPPLIES = (1.2, 1.5, 1.8)     # V
CORNER = "ff"
TEMPERATURE = 125              # C
MODEL = "pfet_01v8_lvt"


class LeakageError(RuntimeError):
    """A leakage run that can't be read, or a device that can't be run."""


def deck(sizes, vrep, library, supplies=SUPPLIES, corner=CORNER, temperature=TEMPERATURE):
    """Each device of `sizes` ({name: (w, l)} in um) off, its gate, source and well at vdd and its drain at vrep,
    its current read at each supply."""
    if not sizes:
        raise LeakageError("no devices to run")
    if not 0 < vrep < min(supplies):
        raise LeakageError(f"vrep {vrep} V does not lie between vss and the least supply {min(supplies)} V")
    lines = [f"* altogm off-state leakage at {corner}, {temperature} C, drains at vrep {vrep:.4g} V",
             f".lib {library} {corner}", devices.ITERATION_LIMITS, f".option temp={temperature}",
             f"vdd vdd 0 {supplies[0]}", f"vrep rep 0 {vrep:.6g}"]
    for name, (w, l) in sizes.items():
        lines += [_device(name, MODEL, f"d_{name}", "vdd", "vdd", "vdd", w, l), f"v{name} d_{name} rep 0"]
    lines += [".control", "set num_threads=1", "set noaskquit"]
    for vdd in supplies:
        lines += [f"alter vdd dc = {vdd}", "op",
                  f"echo altogm leak {vdd} " + " ".join(f"$&i(v{name})" for name in sizes)]
    lines += ["echo altogm leakage finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text, names, supplies=SUPPLIES):
    """{(name, vdd): current in A} from the run's log; a missing, doubled or garbled line raises."""
    found = read_echoes(text, {"leak": tuple(names)}, (float,), LeakageError)
    missing = [vdd for vdd in supplies if (float(vdd),) not in found]
    if missing:
        raise LeakageError(f"no leakage figures at {', '.join(f'{vdd:g} V' for vdd in missing)}")
    if len(found) != len(supplies):
        raise LeakageError(f"{len(found) - len(supplies)} supplies printed that the run did not ask for")
    currents = {}
    for vdd in supplies:
        for name, value in found[float(vdd),]["leak"].items():
            if value <= 0:
                raise LeakageError(f"{name} at {vdd:g} V leaks {value:.4g} A, which is not a current out of vdd")
            currents[name, float(vdd)] = value
    return currents


def measure(sizes, vrep, folder, library=None, supplies=SUPPLIES):
    """Run the devices of `sizes` off at ff, 125 C in `folder` and return their greatest leakage, each as
    (current, vdd, vds)."""
    library = library or kit.model_library()
    folder = Path(folder)
    devices.run_ngspice(deck(sizes, vrep, library, supplies), folder, [], "altogm leakage finished")
    currents = parse_log((folder / "run.log").read_text(), sizes, supplies)
    worst = {}
    for name in sizes:
        vdd = max(supplies, key=lambda supply: currents[name, float(supply)])
        worst[name] = (currents[name, float(vdd)], float(vdd), float(vdd) - vrep)
    return worst
