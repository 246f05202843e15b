from .geometry import um

# all sizes in magic internal units (5 nm)

CONTACT = um(0.17)
VIA1 = um(0.26)
VIA2 = um(0.28)
VIA3 = um(0.32)

STUB_WIDTH = um(0.26)
LI_LANDING = um(0.25)
LI_OVER_MCON = um(0.04)
LI_BAR = um(0.17)
STUB_PAST_VIA = um(0.05)
GATE_BAR = um(0.23)
GATE_PAD_PAST_MCON = um(0.06)
LI_SPACE = um(0.18)
LI_SIDE = um(0.2)

TRACK_WIDTH = um(0.3)
TRACK_PITCH = um(0.46)
TRACK_SPACE = um(0.3)
TRACK_END = um(0.25)
CHANNEL_EDGE = um(0.15)
BAND_GAP = um(0.4)
ROW_GAP = um(0.3)
SLOT_GAP = um(0.6)

SPINE_WIDTH = um(0.34)
SPINE_PITCH = um(0.64)
SPINE_END = um(0.2)
STRIP_MARGIN = um(0.3)

# gap between groups stacked in a column, wide enough to keep two wells 1.27 um apart (nwell.2a)
STACK_GAP = um(1.4)

RING_WIDTH = um(0.41)
RING_CLEAR = um(0.6)
RING_STRAP = um(1.0)
NWELL_OVER_TAP = um(0.2)
ROW_NWELL = um(0.3)

TAP_WIDTH = um(0.41)
TAP_HEIGHT = um(1.0)
TAP_CONTACT_INSET = um(0.12)
TAP_REACH = um(14.0)

RAIL_HEIGHT = um(1.5)
RAIL_GAP = um(0.6)
RAIL_VIA_INSET = um(0.2)
RAIL_VIA_KEEPOUT = um(0.6)
EDGE = um(0.4)

BUS_GAP = um(0.6)
PORT_WIRE = um(0.6)
PORT_PITCH = um(1.2)
PORT_LABEL = um(0.36)

TAB_WIDTH = um(0.6)
TAB_PAD = um(0.5)
TAB_SPREAD = um(1.5)
CAP_GAP = um(1.5)
CAP_MARGIN = um(0.6)
# other metal3 keeps this far from a MIM bottom plate (capm.11)
CAP_CLEAR = um(1.4)

# shielded nets run on metal4 over the vss rail, and each column lifts them on a metal4 riser over a vss metal3 shield,
# which may grow wider than 3 um and then keeps 0.4 um from other metal3 (met3.3d)
METAL3_WIDE_SPACE = um(0.4)
METAL4_SPACE = um(0.3)
RISER_WIDTH = um(0.4)
SHIELD_BAR = um(0.4)
HOLE = TAB_PAD + 2 * METAL3_WIDE_SPACE
CORRIDOR_EDGE = um(0.15)

MAX_HEIGHT_UM = 58.4
