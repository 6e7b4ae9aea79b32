import klayout.db as db

# Drawing layers
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "lvtn": (125, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "urpm": (79, 20),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

# Label and pin purposes
LABEL = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PIN = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]

# Cut above each routing layer
CUT_ABOVE = {
    "li1": "mcon",
    "met1": "via1",
    "met2": "via2",
    "met3": "via3",
    "met4": "via4",
}


def index(layout, name):
    number, datatype = DRAWING[name]
    return layout.layer(db.LayerInfo(number, datatype))


def label_index(layout, name):
    number, datatype = LABEL[name]
    return layout.layer(db.LayerInfo(number, datatype))


def pin_index(layout, name):
    number, datatype = PIN[name]
    return layout.layer(db.LayerInfo(number, datatype))
