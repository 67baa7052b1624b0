# ============================================================================
# lef.py   LEF abstract written from the drawn geometry
# ============================================================================
import klayout.db as kdb

from .canvas import LayoutError
from .layers import METALS, PINS

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def region(rects):
    shapes = kdb.Region()
    for rect in rects:
        shapes.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def shape_lines(shapes, indent):
    """RECT or POLYGON lines; polygons with holes are cut into convex pieces first."""
    lines = []
    for polygon in shapes.decompose_convex_to_region(kdb.Polygon.PO_horizontal).each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                         f"{box.right / 1000:.3f} {box.top / 1000:.3f} ;")
        else:
            points = " ".join(f"{p.x / 1000:.3f} {p.y / 1000:.3f}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(block, outputs):
    width, height = block.size
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    pin_layer = {name: layer for layer, name in PINS.items()}
    pin_shapes = {metal: kdb.Region() for metal in METALS}
    for port in block.ports:
        rects = [r for r in block.canvas.rects if r.net == port and r.layer in pin_layer]
        if not rects:
            raise LayoutError(f"port {port} has no pin shape")
        direction = "INOUT" if port in SUPPLIES else "OUTPUT" if port in outputs else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            shapes = region([r for r in rects if pin_layer[r.layer] == metal])
            if shapes.is_empty():
                continue
            pin_shapes[metal] += shapes
            lines.append(f"      LAYER {metal} ;")
            lines += shape_lines(shapes, "        ")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        shapes = region(block.canvas.on(metal)) - pin_shapes[metal].merged()
        if shapes.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += shape_lines(shapes, "      ")
    lines += ["  END", f"END {block.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
