# LEF abstract from the drawn layout
import klayout.db as db

from .. import __version__, tech
from ..layout import rules as r, template as t

RAILS = ("VPWR", "VGND")


def rectangles(region):
    """Rectangles that cover a merged region exactly."""
    return [p.bbox() for p in region.merged().decompose_trapezoids_to_region().each()]


def um(value):
    return f"{value * tech.DBU:.3f}"


def rect_line(box):
    return f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def macro(cell, drawn, layout, top):
    """The MACRO block, read from the shapes of the drawn top cell."""
    li = layout.layer(*tech.LAYERS["li1"])
    pins = [p for p in cell.ports() if p not in RAILS]
    width = drawn.plan.width
    li_all = db.Region(top.shapes(li))
    met1_all = db.Region(top.shapes(layout.layer(*tech.LAYERS["met1"])))
    lines = [f"MACRO {cell.name}",
             "  CLASS CORE ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {um(width)} BY {um(t.HEIGHT)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {tech.SITE} ;"]

    # a pin is its net's li1, and its met1 where the cell wires it on met1, so that a block's router
    # can reach it on either
    pin_li = db.Region()
    pin_met1 = db.Region()
    for pin in pins:
        region = drawn_net(drawn, "li1", pin)
        metal = drawn_net(drawn, "met1", pin)
        pin_li += region
        pin_met1 += metal
        direction = "INPUT" if pin in input_pins(cell) else "OUTPUT"
        lines += [f"  PIN {pin}",
                  f"    DIRECTION {direction} ;",
                  "    USE CLOCK ;" if pin == "CLK" else "    USE SIGNAL ;",
                  "    PORT",
                  "      LAYER li1 ;"]
        lines += [rect_line(b) for b in rectangles(region)]
        if not metal.is_empty():
            lines += ["      LAYER met1 ;"]
            lines += [rect_line(b) for b in rectangles(metal)]
        lines += ["    END", f"  END {pin}"]

    rails = db.Region()
    for net, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
        ys = (0, t.HEIGHT) if net == "VGND" else (t.MIDDLE,)
        boxes = [db.Box(0, y - r.RAIL_HALF, width, y + r.RAIL_HALF) for y in ys]
        for b in boxes:
            rails.insert(b)
        lines += [f"  PIN {net}",
                  "    DIRECTION INOUT ;",
                  f"    USE {use} ;",
                  "    SHAPE ABUTMENT ;",
                  "    PORT",
                  "      LAYER met1 ;"]
        lines += [rect_line(b) for b in boxes]
        lines += ["    END", f"  END {net}"]

    lines += ["  OBS", "      LAYER li1 ;"]
    lines += [rect_line(b) for b in rectangles(li_all - pin_li)]
    lines += ["      LAYER met1 ;"]
    lines += [rect_line(b) for b in rectangles(met1_all - rails - pin_met1)]
    lines += ["  END", f"END {cell.name}"]
    return "\n".join(lines) + "\n"


def input_pins(cell):
    return {f"{p}_{r}" for p in cell.inputs for r in "TF"} | {"CLK"}


def drawn_net(drawn, layer, net):
    from ..layout.draw import net_region
    return net_region(drawn.shapes, layer, net)


def write(cell, drawn, layout, top, path):
    header = [f"# {cell.name}",
              f"# Written by etsdr {__version__} (etsdr build) from the drawn layout.",
              "VERSION 5.7 ;",
              'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;',
              ""]
    path.write_text("\n".join(header) + macro(cell, drawn, layout, top) + "END LIBRARY\n")
