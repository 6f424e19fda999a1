from pathlib import Path

import jinja2

from altogm import kit

TEMPLATES = Path(__file__).parent / "templates"


PROBES = {"MP7": "g7", "MP10": "g10"}   # pass devices whose gate the loop-break copy cuts


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_bias_generator(generator, record_name, probe=None):
    """The bias generator's subcircuit; with `probe` (MP7 or MP10) a copy named bias_generator_<probe> whose pass
    device takes its gate from port probe, and whose driver's net is a port too, for the loop-break bench."""
    from altogm import generator as design
    if probe is not None and probe not in PROBES:
        raise ValueError(f"no loop-break copy at {probe} (known: {', '.join(PROBES)})")
    sections = []
    names = list(design.TOPOLOGY)
    for title, first, last in design.SECTIONS:
        parts = []
        for name in names[names.index(first):names.index(last) + 1]:
            nets = list(generator.nets(name))
            if name == probe:
                nets[1] = "probe"
            parts.append((generator[name], nets))
        sections.append((title, parts))
    ports = list(design.PORTS) + ([PROBES[probe], "probe"] if probe else [])
    return _environment().get_template("bias_generator.spice.j2").render(
        record=record_name, name=f"bias_generator_{probe.lower()}" if probe else "bias_generator", ports=ports,
        sections=sections, probe=probe, probe_net=PROBES.get(probe), diffusion=kit.diffusion_text)


def render_transconductor(record, record_name=None):
    template = _environment().get_template("transconductor.spice.j2")
    return template.render(
        record=record_name or record.path,
        units=record["MN1"].units,
        ports=record.ports, p_well=record.p_well, cascodes=record.cascodes,
        mn1=record["MN1"], mn2=record["MN2"], mp1=record["MP1"], mp2=record["MP2"],
        mn13=record.devices.get("MN13"), mp11=record.devices.get("MP11"), lead=record.lead,
        diffusion=kit.diffusion_text,
    )
