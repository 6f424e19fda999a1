import os
from pathlib import Path

KIT = "sky130A"
ROOT_PLACEHOLDER = "$PDK_ROOT"

# lengths in nm on the 5 nm manufacturing grid; the layout rules and the
# device diffusions both start from these
GRID = 5
LICON = 170
LICON_TO_GATE = 85          # rule 55, kept wider so both sides of a column match
SD_WIDTH_NM = LICON + 2 * LICON_TO_GATE   # source or drain between two gates
SD_WIDTH = SD_WIDTH_NM / 1000             # um

# cap_mim_m3_1 at the typical corner, from libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
# (camimc, cpmimc) and the model's drawn-width bias m3_dw
MIM_AREA = 2.0e-15          # F/um2
MIM_PERIMETER = 0.19e-15    # F/um
MIM_BIAS = -0.025           # um, on each of w and l
MIM_MIN_SIDE = 1.0          # um, rule capm.1


class KitError(RuntimeError):
    """A kit file that can't be found, with the path looked at."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {KIT} models can't be found")
    return Path(root)


def model_library():
    """The kit's combined ngspice library, which loads several times faster than libs.tech/ngspice's."""
    library = pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"no combined {KIT} model library at {library}")
    return library


def layer_properties():
    path = pdk_root() / KIT / "libs.tech" / "klayout" / "tech" / f"{KIT}.lyp"
    if not path.is_file():
        raise KitError(f"no KLayout layer properties at {path}, so the layout picture can't be coloured")
    return path


def kit_name(library):
    """sky130A for .../sky130A/libs.tech/combined/sky130.lib.spice."""
    return Path(library).parents[2].name


def portable(path):
    """A path under PDK_ROOT written as $PDK_ROOT/..., so that no file holds this machine's folder."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return f"{ROOT_PLACEHOLDER}/{path.relative_to(root)}"
        except ValueError:
            pass
    return str(path)


def mim_capacitance(w, l):
    """F of one cap_mim_m3_1 of w by l um at the typical corner, as the kit's model computes it."""
    if not (w >= MIM_MIN_SIDE and l >= MIM_MIN_SIDE):
        raise ValueError(f"a cap_mim_m3_1 of {w} by {l} um is under the kit's {MIM_MIN_SIDE} um side")
    wc, lc = w + MIM_BIAS, l + MIM_BIAS
    return MIM_AREA * wc * lc + MIM_PERIMETER * 2 * (wc + lc)


def diffusion(w):
    """Drain and source areas (um2) and perimeters (um) of one unit that shares each diffusion with a neighbour."""
    area = w * SD_WIDTH / 2
    perimeter = w + SD_WIDTH
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def diffusion_text(w):
    return " ".join(f"{name}={value:.4g}" for name, value in diffusion(w).items())
