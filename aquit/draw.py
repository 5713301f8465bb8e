"""A flat cell on the kit's layers, drawn in integer nm."""

import klayout.db as db


class Canvas:

    def __init__(self, tech, name):
        self.tech = tech
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self.rails = {}       # net -> Metal2 rails (x1, y1, x2, y2) that a router may land on

    def _index(self, layer):
        number, datatype = self.tech.layer(layer)
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if not self.tech.on_grid(value):
                raise ValueError(f"{layer} box edge {value} nm is off the {self.tech.grid_nm} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self._index(layer)).insert(db.Box(x1, y1, x2, y2))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self._index(layer)))

    def bbox(self, *layers):
        box = db.Box()
        for layer in layers:
            box += self.region(layer).bbox()
        return box

    def port(self, net, layer, x1, y1, x2, y2):
        """Pin shape and label on the metal's pin layer, in the top cell."""
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans((x1 + x2) // 2 // 5 * 5, (y1 + y2) // 2 // 5 * 5))
        self.cell.shapes(self._index(f"{layer}.pin")).insert(text)
        self.ports.setdefault(net, []).append((layer, (x1, y1, x2, y2)))

    def write(self, path):
        self.layout.write(str(path))
