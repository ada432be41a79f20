"""LEF writer for OCDOM cells.

Each cell's LEF is read from its GDS. A port is every Metal1 polygon that a
Metal1 pin shape (8/2) overlaps, named by the 8/25 label inside that pin shape.
Every other Metal1 polygon and every Metal2 polygon (the straps that cross the
middle rail of a double-height cell) go under OBS. Polygons are written as the
maximal rectangles that cover them, sorted, so a rebuild gives the same bytes.

Usage: python3 -m ocdom.lef GDS_OR_DIR OUT_DIR
"""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "template.toml"
CELLS = ROOT / "cells"
SITES_LEF = "ocdom_sites.lef"
DBU = 0.001

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def load_template(path=TEMPLATE):
    with open(path, "rb") as file:
        return tomllib.load(file)


def um(value):
    text = f"{value * DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def source_name(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return str(path)


# geometry

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{path}: database unit {layout.dbu} um, expected {DBU}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LefError(f"{path}: expected one top cell, found {names}")
    if tops[0].name != path.stem:
        raise LefError(f"{path}: top cell {tops[0].name} does not match the file name")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        found.append((text.string, db.Point(text.x, text.y)))
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def boundary(layout, cell, layer, path):
    shapes = region(layout, cell, layer)
    if shapes.is_empty():
        raise LefError(f"{path}: no prBoundary ({layer[0]}/{layer[1]})")
    if shapes.count() != 1 or not shapes.is_box():
        raise LefError(f"{path}: prBoundary is not a single rectangle")
    box = shapes.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary does not start at the origin")
    return box


def grow(box, shape, stops, vertical):
    """Extend a box inside shape past the cut lines in stops, along y or x."""
    low, high = (box.bottom, box.top) if vertical else (box.left, box.right)

    def fits(a, b):
        if vertical:
            piece = db.Box(box.left, a, box.right, b)
        else:
            piece = db.Box(a, box.bottom, b, box.top)
        return (db.Region(piece) - shape).is_empty()

    for stop in (s for s in stops if s > high):
        if not fits(high, stop):
            break
        high = stop
    for stop in (s for s in reversed(stops) if s < low):
        if not fits(stop, low):
            break
        low = stop
    if vertical:
        return db.Box(box.left, low, box.right, high)
    return db.Box(low, box.bottom, high, box.top)


def rectangles(polygon):
    """Maximal rectangles covering a rectilinear polygon (they may overlap).

    The polygon is cut into slabs at every vertex, once along y and once along
    x, and each slab is grown across the cuts as far as it stays inside. Only
    exact boolean operations are used, so the result does not depend on the
    klayout version.
    """
    if polygon.is_box():
        return [polygon.bbox()]
    if not polygon.is_rectilinear():
        raise LefError(f"Metal1 polygon {polygon} is not rectilinear")

    shape = db.Region(polygon)
    outline = polygon.bbox()
    xs = sorted({edge.x1 for edge in polygon.each_edge()})
    ys = sorted({edge.y1 for edge in polygon.each_edge()})
    found = set()
    for low, high in zip(ys, ys[1:]):
        band = db.Region(db.Box(outline.left, low, outline.right, high))
        for piece in (shape & band).each():
            found.add(grow(piece.bbox(), shape, ys, vertical=True))
    for low, high in zip(xs, xs[1:]):
        band = db.Region(db.Box(low, outline.bottom, high, outline.top))
        for piece in (shape & band).each():
            found.add(grow(piece.bbox(), shape, xs, vertical=False))

    return [box for box in found
            if not any(other != box and other.contains(box.p1) and other.contains(box.p2)
                       for other in found)]


def rect_lines(polygons, indent):
    boxes = []
    for polygon in polygons:
        boxes.extend(rectangles(polygon))
    boxes.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
            for b in boxes]


# cell description

def read_cell_toml(name, cells):
    path = Path(cells) / name / "cell.toml"
    if not path.is_file():
        raise LefError(f"{path}: no such cell description")
    with open(path, "rb") as file:
        cell = tomllib.load(file)
    if cell.get("name") != name:
        raise LefError(f"{path}: name {cell.get('name')!r} does not match {name}")
    if cell.get("height", "single") not in ("single", "double"):
        raise LefError(f"{path}: height must be single or double")
    return cell


def port_table(cell):
    # same order as the schematic and the Verilog model
    ports = {}
    for name in cell.get("outputs", []):
        ports[name] = ("OUTPUT", "SIGNAL")
    for name in cell.get("inputs", []):
        ports[name] = ("INPUT", "SIGNAL")
    ports["VDD"] = ("INOUT", "POWER")
    ports["VSS"] = ("INOUT", "GROUND")
    return ports


# pins

def find_pins(layout, top, layers, ports, path):
    metal = region(layout, top, layers["metal1"])
    pin_shapes = region(layout, top, layers["metal1_pin"])
    texts = labels(layout, top, layers["metal1_label"])

    for polygon in metal.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{path}: Metal1 polygon at {polygon.bbox()} is not rectilinear")

    uncovered = pin_shapes - metal
    if not uncovered.is_empty():
        raise LefError(f"{path}: pin shape at {uncovered.bbox()} is not on Metal1")

    # name each pin shape by the labels inside it
    named = {}
    for shape in pin_shapes.each():
        inside = sorted({text for text, point in texts if shape.inside(point)})
        if not inside:
            raise LefError(f"{path}: pin shape at {shape.bbox()} has no label")
        if len(inside) > 1:
            raise LefError(f"{path}: pin shape at {shape.bbox()} has labels {', '.join(inside)}")
        if inside[0] not in ports:
            raise LefError(f"{path}: pin shape at {shape.bbox()} is labelled {inside[0]}, "
                           "which is not a port of the cell")
        named.setdefault(inside[0], db.Region()).insert(shape)

    for text, point in texts:
        if text in ports and not any(shape.inside(point) for shape in pin_shapes.each()):
            raise LefError(f"{path}: port label {text} at {point} has no pin shape under it")
    for name in ports:
        if name not in named:
            raise LefError(f"{path}: port {name} has no labelled pin shape")

    # each port takes the whole Metal1 net under its pin shapes
    pins = {}
    taken = db.Region()
    for name in ports:
        net = metal.overlapping(named[name])
        if not (net & taken).is_empty():
            raise LefError(f"{path}: port {name} shares Metal1 with another port")
        taken += net
        pins[name] = net
    return pins, metal - taken


# writers

def macro_lef(gds, cells=CELLS, template=None):
    template = template or load_template()
    layers = {key: tuple(value) for key, value in template["layers"].items()}
    layout, top = read_layout(gds)
    name = top.name
    cell = read_cell_toml(name, cells)
    ports = port_table(cell)
    box = boundary(layout, top, layers["prboundary"], gds)
    pins, obstructions = find_pins(layout, top, layers, ports, gds)
    straps = region(layout, top, layers["metal2"]) if "metal2" in layers else db.Region()
    for polygon in straps.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{gds}: Metal2 polygon at {polygon.bbox()} is not rectilinear")
    site = template["site"]["name"]
    if cell.get("height") == "double":
        site = template["double"]["site"]

    lines = [f"# Generated by ocdom/lef.py from {source_name(gds)}", "", HEADER,
             f"MACRO {name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for pin, (direction, use) in ports.items():
        lines += [f"  PIN {pin}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(pins[pin].each(), "        ")
        lines += ["    END", f"  END {pin}"]
    if not (obstructions.is_empty() and straps.is_empty()):
        lines.append("  OBS")
        for layer, shapes in (("Metal1", obstructions), ("Metal2", straps)):
            if not shapes.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += rect_lines(shapes.each(), "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return name, "\n".join(lines)


def sites_lef(template=None):
    template = template or load_template()
    site = template["site"]
    double = template["double"]
    lines = ["# Generated by ocdom/lef.py from tech/template.toml", "", HEADER,
             f"SITE {double['site']}",
             "  CLASS CORE ;",
             f"  SYMMETRY {site['symmetry']} ;",
             f"  SIZE {site['width']:g} BY {double['height']:g} ;",
             f"END {double['site']}",
             "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lefs(source, out_dir, cells=CELLS, template=None):
    template = template or load_template()
    source = Path(source)
    if source.is_dir():
        files = sorted(source.glob("*.gds"))
        if not files:
            raise LefError(f"{source}: no GDS files")
    else:
        files = [source]

    # build every text before writing, so a bad cell leaves no partial set
    texts = [macro_lef(gds, cells, template) for gds in files]
    texts.append((Path(SITES_LEF).stem, sites_lef(template)))

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts:
        path = out_dir / f"{name}.lef"
        path.write_text(text)
        written.append(path)
    return written


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ocdom.lef GDS_OR_DIR OUT_DIR", file=sys.stderr)
        return 2
    try:
        written = write_lefs(argv[0], argv[1])
    except LefError as error:
        print(f"ocdom.lef: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
