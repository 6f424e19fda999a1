from pathlib import Path

import jinja2

from altogm.layout.rules import SD_WIDTH

TEMPLATES = Path(__file__).parent / "templates"


def _area(device):
    # each unit owns half of the shared diffusion on either side
    return f"{device.w * SD_WIDTH / 2:.4g}"


def _perimeter(device):
    return f"{device.w + SD_WIDTH:.4g}"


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
        mn1=record["MN1"], mn2=record["MN2"], mp1=record["MP1"], mp2=record["MP2"],
        area=_area, perimeter=_perimeter,
    )
