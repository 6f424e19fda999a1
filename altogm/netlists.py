from pathlib import Path

import jinja2

from altogm import kit

TEMPLATES = Path(__file__).parent / "templates"


def render_transconductor(record, record_name=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("transconductor.spice.j2")
    return template.render(
        record=record_name or record.path,
        units=record["MN1"].units,
        ports=record.ports, p_well=record.p_well, cascodes=record.cascodes,
        mn1=record["MN1"], mn2=record["MN2"], mp1=record["MP1"], mp2=record["MP2"],
        mn13=record.devices.get("MN13"), mp11=record.devices.get("MP11"),
        diffusion=kit.diffusion_text,
    )
