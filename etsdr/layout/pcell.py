# KLayout PCells and library
import klayout.db as db

from .. import cells
from . import draw, frame, record

NAME = "etsdr"


def quiet(text):
    return None


class CellPCell(db.PCellDeclarationHelper):
    """A drawn cell base with its drive as the one parameter."""

    base = None

    def __init__(self):
        super().__init__()
        drives = cells.drawn(self.base)
        self.param("drive", self.TypeInt, "Drive", default=1,
                   choices=[[str(drive), drive] for drive in drives])

    def display_text_impl(self):
        return f"{self.base}_{self.drive}"

    def cell_name_impl(self):
        return f"{self.base}_{self.drive}"

    def produce_impl(self):
        cell = cells.get(self.base, self.drive)
        drawn = frame.drawing(cell, quiet) or record.drawing(cell, quiet) or draw.route(cell)

        # Draw at 1 nm and copy, because the target layout can have a database unit of its own.
        scratch = draw.new_layout()
        top = scratch.create_cell(cell.name)
        draw.write_layout(drawn, scratch, top)
        self.cell.copy_tree(top)


def declaration(base):
    """A PCellDeclarationHelper subclass for one cell base."""
    return type(base, (CellPCell,), {"base": base, "__doc__": f"PCell of {base}."})


class Library(db.Library):
    """The etsdr library; create_cell places a drawn cell in its own layout."""

    def __init__(self):
        super().__init__()
        self.description = "Etsdr dual-rail precharge cells for SKY130"
        self.layout().dbu = draw.new_layout().dbu
        for base in cells.SPECIFIED:
            if cells.drawn(base):
                self.layout().register_pcell(base, declaration(base)())
        self.register(NAME)

    def create_cell(self, base, parameters=None):
        parameters = dict(parameters or {})
        cells.get(base, parameters.get("drive", 1))
        return self.layout().create_cell(base, parameters)


_library = None


def library():
    """The registered library, created on first use."""
    global _library

    # Reuse the registered one, because registering again would destroy the first and its cells.
    if _library is None or _library.destroyed():
        _library = Library()
    return _library
