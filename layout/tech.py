# SG13G2 layers and grid

GRID_UM = 0.005
# the grid in database units, at the dbu of 0.001 um that every layout uses
GRID_DBU = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# pin shapes and labels of each routing metal
PIN_LAYERS = {
    "Metal1": ((8, 2), (8, 25)),
    "Metal2": ((10, 2), (10, 25)),
    "Metal3": ((30, 2), (30, 25)),
    "Metal4": ((50, 2), (50, 25)),
    "Metal5": ((67, 2), (67, 25)),
    "TopMetal1": ((126, 2), (126, 25)),
}

# DC current ratings at 125 C, conservative figures chosen for the project
CURRENT_MA_PER_UM = 1.0
CURRENT_MA_PER_CUT = 0.1

METAL_STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BETWEEN = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def snap_down(value):
    return (value // GRID_DBU) * GRID_DBU


def snap_up(value):
    return -((-value) // GRID_DBU) * GRID_DBU


def snap(value):
    return int(round(value / GRID_DBU)) * GRID_DBU


def cuts_for(current_ma):
    """Least number of via or contact cuts that carry current_ma."""
    return max(1, -int(-round(current_ma / CURRENT_MA_PER_CUT, 9) // 1))


def width_for(current_ma, least_um):
    """Strap width in um on the grid that carries current_ma, and at least least_um."""
    width = max(least_um, current_ma / CURRENT_MA_PER_UM)
    return round(-(-round(width / GRID_UM, 6) // 1) * GRID_UM, 3)
