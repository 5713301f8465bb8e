"""SG13G2 layers and the layout rules that the AQUIT generators draw to."""

KIT = "ihp-sg13g2"

# GDS layer and datatype, as the layer table of the SG13G2 layout rules gives them
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# rule values in um, named as in the SG13G2 layout rules (chapters 5 and 6, section 7.2.2)
RULES = {
    "grid": 0.005,
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "NBL.a": 1.00,
    "NBL.e": 1.00,
    "NBL.f": 0.50,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "EXTB.a": 0.31,
    "EXTB.b": 0.31,
    "EXTB.c": 0.31,
    "Sal.a": 0.42,
    "Sal.b": 0.42,
    "Sal.c": 0.20,
    "Sal.d": 0.20,
    "Sal.e": 0.20,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    "LU.a": 20.0,
    "LU.b": 20.0,
}

DEVICES = {
    "sg13_lv_nmos": {"type": "n", "l_min": "Gat.a1"},
    "sg13_lv_pmos": {"type": "p", "l_min": "Gat.a2"},
}
RULES["Gat.a1"] = 0.13
RULES["Gat.a2"] = 0.13


class UnknownKit(ValueError):
    pass


class Tech:
    """Rules of one kit, in um and in integer nm on the drawing grid."""

    dbu = 0.001

    def __init__(self, kit):
        if kit != KIT:
            raise UnknownKit(f"no technology for kit {kit!r}; AQUIT draws for {KIT}")
        self.kit = kit
        self.layers = dict(LAYERS)
        self.rules = dict(RULES)
        self.grid_nm = self.to_nm(self.rules["grid"])

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"no rule {name!r} in the {self.kit} technology") from None

    def nm(self, name):
        return self.to_nm(self.rule(name))

    def to_nm(self, um):
        if isinstance(um, bool) or not isinstance(um, (int, float)):
            raise TypeError(f"a length must be a number of um, not {um!r}")
        return int(round(um * 1000))

    def on_grid(self, nm):
        return nm % self.grid_nm == 0

    def snap_up(self, nm):
        return -(-nm // self.grid_nm) * self.grid_nm

    def snap_down(self, nm):
        return (nm // self.grid_nm) * self.grid_nm

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"no layer {name!r} in the {self.kit} technology") from None

    def device(self, name):
        try:
            return DEVICES[name]
        except KeyError:
            raise ValueError(f"no device {name!r} in the {self.kit} technology; "
                             f"known: {', '.join(DEVICES)}") from None


def load(kit=KIT):
    return Tech(kit)
