LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_label": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_label": (30, 25),
    "nwell": (31, 0),
    "boundary": (189, 4),
}

PIN_LAYERS = {
    "metal1": ("metal1_pin", "metal1_label"),
    "metal2": ("metal2_pin", "metal2_label"),
    "metal3": ("metal3_pin", "metal3_label"),
}
