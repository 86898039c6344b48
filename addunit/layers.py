"""sky130 layer map and the design rules that the primitives draw against."""

# GDS LAYERS (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
BOUNDARY = (235, 4)

LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL}

GRID = 0.005  # manufacturing grid, um

# RULES
# Keyed by the rule name of the kit's full KLayout deck (libs.tech/klayout/drc/sky130A.lydrc),
# values in um or um2.  tests/test_layers.py reads each one back from that deck.
RULES = {
    "nwell.1": 0.84,         # nwell width
    "nwell.2a": 1.27,        # nwell spacing
    "difftap.1": 0.15,       # diff or tap width
    "difftap.2": 0.42,       # transistor width
    "difftap.3": 0.27,       # diff or tap spacing
    "difftap.8": 0.18,       # nwell enclosure of p+ diff
    "difftap.9": 0.34,       # n+ diff to nwell
    "difftap.10": 0.18,      # nwell enclosure of n+ tap
    "difftap.11": 0.13,      # p+ tap to nwell
    "poly.1a": 0.15,         # poly width
    "poly.2": 0.21,          # poly spacing
    "poly.4": 0.075,         # field poly to diff
    "poly.5": 0.055,         # field poly to tap
    "poly.6": 0.3,           # gate to tap
    "poly.7": 0.25,          # diff extension beyond gate
    "poly.8": 0.13,          # poly endcap beyond gate
    "npc.1": 0.27,           # npc width
    "npc.2": 0.27,           # npc spacing
    "npc.4": 0.09,           # npc to gate
    "n/psdm.1": 0.38,        # nsdm or psdm spacing
    "n/psdm.5a": 0.125,      # implant enclosure of diff
    "n/psdm.5b": 0.125,      # implant enclosure of tap
    "nsdm.1": 0.38,          # nsdm width
    "psdm.1": 0.38,          # psdm width
    "licon.1": 0.17,         # licon size
    "licon.2": 0.17,         # licon spacing
    "licon.5": 0.04,         # diff enclosure of licon
    "licon.7": 0.12,         # tap enclosure of licon, one direction
    "licon.8": 0.05,         # poly enclosure of licon
    "licon.8a": 0.08,        # poly enclosure of licon, one direction
    "licon.11": 0.055,       # diff licon to gate
    "licon.13": 0.09,        # diff licon to npc
    "licon.14": 0.19,        # poly licon to diff
    "licon.15": 0.1,         # npc enclosure of poly licon
    "li.1": 0.17,            # li width
    "li.3": 0.17,            # li spacing
    "li.5": 0.08,            # li enclosure of licon, one direction
    "li.6": 0.0561,          # li area
    "ct.1": 0.17,            # mcon size
    "ct.2": 0.19,            # mcon spacing
    "m1.1": 0.14,            # met1 width
    "m1.2": 0.14,            # met1 spacing
    "m1.4": 0.03,            # met1 enclosure of mcon
    "m1.5": 0.06,            # met1 enclosure of mcon, one direction
    "m1.6": 0.083,           # met1 area
    "via.1a": 0.15,          # via1 size
    "via.2": 0.17,           # via1 spacing
    "via.4a": 0.055,         # met1 enclosure of via1
    "via1.5a": 0.085,        # met1 enclosure of via1, one direction
    "m2.1": 0.14,            # met2 width
    "m2.2": 0.14,            # met2 spacing
    "m2.4": 0.055,           # met2 enclosure of via1
    "m2.5": 0.085,           # met2 enclosure of via1, one direction
    "m2.6": 0.0676,          # met2 area
    "via2.1a": 0.2,          # via2 size
    "via2.2": 0.2,           # via2 spacing
    "via2.4": 0.04,          # met2 enclosure of via2
    "via2.5": 0.085,         # met2 enclosure of via2, one direction
    "m3.1": 0.3,             # met3 width
    "m3.2": 0.3,             # met3 spacing
    "m3.4": 0.065,           # met3 enclosure of via2
    "m3.6": 0.24,            # met3 area
}

# Rules that Magic's full deck (libs.tech/magic/sky130A.tech) holds tighter than the KLayout deck,
# in um, keyed by the rule name in Magic's message.
MAGIC_RULES = {
    "licon.5c": 0.06,        # diff enclosure of diff contact, one direction
}


def rule(name):
    return RULES[name] if name in RULES else MAGIC_RULES[name]


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def gate_pitch(length):
    """Pitch of gates that share a contacted strip: L + 2 x licon.11 + licon.1."""
    return snap(length + 2 * RULES["licon.11"] + RULES["licon.1"])
