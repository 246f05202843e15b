from .geometry import um

# all sizes in magic internal units (5 nm)

CONTACT = um(0.17)
VIA1 = um(0.26)
VIA2 = um(0.28)
VIA3 = um(0.32)

STUB_WIDTH = um(0.26)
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

SPINE_WIDTH = um(0.36)
SPINE_PITCH = um(0.7)
SPINE_END = um(0.2)
STRIP_MARGIN = um(0.5)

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

MAX_HEIGHT_UM = 58.4
