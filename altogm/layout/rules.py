# Lengths in nm on the 5 nm manufacturing grid, from the sky130 design rules.

from altogm.kit import GRID, LICON, SD_WIDTH_NM   # shared with the device tables

# LAYERS (name, purpose) -> GDS layer, datatype
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("prBoundary", "drawing"): (235, 4),
}

# CONTACTS AND VIAS
LICON_SPACE = 170
DIFF_ENCLOSE_LICON = 60
TAP_ENCLOSE_LICON = 125
POLY_ENCLOSE_LICON = 80
NPC_ENCLOSE_LICON = 100
POLY_LICON_TO_DIFF = 290    # rule 190 for the cut; wider so the gate strap clears the columns' li1
LI_ENCLOSE_LICON = 80
MCON = 170
MCON_SPACE = 190
MET1_ENCLOSE_MCON = 45
MET1_END_MCON = 60
VIA1 = 150
MET_ENCLOSE_VIA1 = 55
MET_END_VIA1 = 85
VIA2 = 200
MET2_ENCLOSE_VIA2 = 50
MET2_END_VIA2 = 85
MET3_ENCLOSE_VIA2 = 100

# DEVICES
POLY_ENDCAP = 130
POLY_SPACE = 210
IMPLANT_ENCLOSE_DIFF = 125
LVTN_ENCLOSE_GATE = 180
NWELL_ENCLOSE_DIFF = 180
NWELL_ENCLOSE_TAP = 180

# WIRES
LI_WIDTH = 170
LI_SPACE = 170
MET1_WIDTH = LICON + 2 * MET1_ENCLOSE_MCON
MET1_SPACE = 140
MET1_MIN_AREA = 83000       # nm2
MET2_WIDTH = 300
MET2_PITCH = 640
MET3_WIDTH = 400

# GUARD RINGS
RING_TAP = LICON + 2 * TAP_ENCLOSE_LICON
RING_CLEARANCE = 400        # from the row's outermost implant or strap to the ring's tap
WELL_GAP = 600              # from the p+ ring's implant to the next n-well


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID
