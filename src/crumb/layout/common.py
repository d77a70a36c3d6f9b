"""Drawing helpers"""

import os
import tempfile
from pathlib import Path

import klayout.db as kdb

DBU_UM = 0.001


def to_nm(value_um):
    return int(round(value_um * 1000))


def snap_down(value, grid):
    return (value // grid) * grid


def snap_up(value, grid):
    return -((-value) // grid) * grid


class Drawing:
    """A one-cell layout in nanometre units, with layers looked up by kit name."""

    def __init__(self, tech, cell_name):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(cell_name)
        self._indices = {}

    @classmethod
    def on(cls, tech, layout):
        """Draw further into the top cell of an existing layout."""
        drawing = cls.__new__(cls)
        drawing.tech = tech
        drawing.layout = layout
        drawing.cell = layout.top_cells()[0]
        drawing._indices = {}
        return drawing

    def index(self, name):
        if name not in self._indices:
            layer, datatype = self.tech.layer(name)
            self._indices[name] = self.layout.layer(layer, datatype)
        return self._indices[name]

    def box(self, layer_name, x0, y0, x1, y1):
        self.cell.shapes(self.index(layer_name)).insert(kdb.Box(x0, y0, x1, y1))

    def text(self, layer_name, label, x, y):
        self.cell.shapes(self.index(layer_name)).insert(kdb.Text(label, kdb.Trans(x, y)))

    def pin(self, label, metal, x0, y0, x1, y1):
        """Mark a port: pin shape and text on the metal's pin and text layers."""
        grid = to_nm(self.tech.rule("grid"))
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.text(f"{metal}.text", label, snap_down((x0 + x1) // 2, grid), snap_down((y0 + y1) // 2, grid))


def write_atomic(path, writer):
    """Write through a temporary file in the same folder, then rename over the target."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
    os.close(handle)
    try:
        writer(temporary)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
