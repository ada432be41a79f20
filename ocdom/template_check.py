"""Checks of OCDOM cells against the template in tech/template.toml.

Each check reads a cell's GDS or LEF and returns a list of problems, which is
empty for a cell that fits the template. Lengths are compared in integer
nanometres. An input that cannot be read raises TemplateError, so a missing or
garbled file fails the caller instead of passing.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "template.toml"
DBU = 0.001


class TemplateError(Exception):
    pass


def load_template(path=TEMPLATE):
    with open(path, "rb") as file:
        return tomllib.load(file)


def nm(value):
    return round(value * 1000)


def um(value):
    return f"{value / 1000:g}"


def span(low, high):
    return f"{um(low)}..{um(high)}"


# expected geometry

@dataclass
class Template:
    site: str
    height: int
    site_width: int
    rails: list        # (net, y)
    rail_width: int
    nwell: tuple
    nwell_overhang: int
    psd: list          # (y1, y2)
    psd_inset: int
    taps: list         # (y1, y2)
    contact: int
    contact_x0: int
    contact_pitch: int
    x_tracks: tuple    # (offset, pitch)
    y_tracks: tuple
    pin_margin: int
    layers: dict


def union(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def expected(template, height="single"):
    """Template numbers in nm for a single- or double-height cell.

    The upper row of a double-height cell is the single row mirrored about
    its top edge, so its implant and tap ranges are mirrored the same way.
    """
    site = template["site"]
    rail = template["rail"]
    psd = template["psd"]
    tap = template["tap"]
    single = nm(site["height"])
    psd_rows = [tuple(map(nm, psd["tap_y"])), tuple(map(nm, psd["pmos_y"]))]
    tap_rows = [tuple(map(nm, tap["substrate_activ_y"])), tuple(map(nm, tap["well_activ_y"]))]

    if height == "single":
        name = site["name"]
        cell_height = single
        rails = [("VSS", nm(rail["vss_y"])), ("VDD", nm(rail["vdd_y"]))]
        nwell = tuple(map(nm, template["nwell"]["y"]))
    elif height == "double":
        double = template["double"]
        name = double["site"]
        cell_height = nm(double["height"])
        rails = [("VSS", nm(y)) for y in double["vss_rail_y"]] + [("VDD", nm(double["vdd_rail_y"]))]
        nwell = tuple(map(nm, double["nwell"]))
        psd_rows += [(2 * single - high, 2 * single - low) for low, high in psd_rows]
        tap_rows += [(2 * single - high, 2 * single - low) for low, high in tap_rows]
    else:
        raise TemplateError(f"unknown cell height {height!r}")

    tracks = template["tracks"]
    return Template(
        site=name,
        height=cell_height,
        site_width=nm(site["width"]),
        rails=sorted(rails, key=lambda item: item[1]),
        rail_width=nm(rail["width"]),
        nwell=nwell,
        nwell_overhang=nm(template["nwell"]["overhang"]),
        psd=union(psd_rows),
        psd_inset=nm(psd["edge_inset"]),
        taps=union(tap_rows),
        contact=nm(tap["contact"]),
        contact_x0=nm(tap["contact_x0"]),
        contact_pitch=nm(tap["contact_pitch"]),
        x_tracks=(nm(tracks["x_offset"]), nm(tracks["x_pitch"])),
        y_tracks=(nm(tracks["y_offset"]), nm(tracks["y_pitch"])),
        pin_margin=nm(template["rules"]["metal1_width"]) // 2,
        layers={key: tuple(value) for key, value in template["layers"].items()},
    )


# GDS

@dataclass
class GdsCell:
    name: str
    boundary: db.Box
    layers: dict


def read_gds(path, spec):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: cannot read GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise TemplateError(f"{path}: database unit {layout.dbu} um, expected {DBU}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TemplateError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    layers = {}
    for key, (layer, datatype) in spec.layers.items():
        index = layout.find_layer(layer, datatype)
        shapes = db.Region()
        if index is not None:
            # copy the shapes, because a region over the iterator dies with the layout
            for item in top.begin_shapes_rec(index).each():
                if not item.shape().is_text():
                    shapes.insert(item.shape().polygon.transformed(item.trans()))
        layers[key] = shapes.merged()

    boundary = layers["prboundary"]
    if boundary.count() != 1 or not boundary.is_box():
        raise TemplateError(f"{path}: prBoundary is missing or not a single rectangle")
    return GdsCell(top.name, boundary.bbox(), layers)


def covered_span(region, box, y):
    """The y range around y over which region covers box's whole width."""
    low, high = box.bottom, box.top
    for gap in (db.Region(box) - region).each():
        bottom, top = gap.bbox().bottom, gap.bbox().top
        if bottom <= y <= top:
            return None
        if top < y:
            low = max(low, top)
        else:
            high = min(high, bottom)
    return low, high


def rail_problems(metal, width, rails, spec, where):
    problems = []
    half = spec.rail_width // 2
    for net, y in rails:
        band = db.Box(0, y - 4 * half, width, y + 4 * half)
        found = covered_span(metal, band, y)
        if found is None:
            problems.append(f"{where}: no {net} rail across the cell width at y = {um(y)}")
        elif found != (y - half, y + half):
            problems.append(f"{where}: {net} rail spans y = {span(*found)}, "
                            f"template {span(y - half, y + half)}")
    return problems


def size_problems(width, height, spec, where):
    problems = []
    if width <= 0 or width % spec.site_width:
        problems.append(f"{where}: width {um(width)} is not a multiple of {um(spec.site_width)}")
    if height != spec.height:
        problems.append(f"{where}: height {um(height)}, template {um(spec.height)}")
    return problems


def nwell_problems(nwell, width, spec):
    low, high = spec.nwell
    box = db.Box(-spec.nwell_overhang, low, width + spec.nwell_overhang, high)
    if (nwell ^ db.Region(box)).is_empty():
        return []
    drawn = nwell.bbox()
    return [f"NWell x = {span(drawn.left, drawn.right)}, y = {span(drawn.bottom, drawn.top)} "
            f"({nwell.count()} pieces), template x = {span(box.left, box.right)}, "
            f"y = {span(low, high)}"]


def psd_problems(psd, width, spec):
    problems = []
    pieces = list(psd.each())
    for low, high in spec.psd:
        matches = [p for p in pieces if (p.bbox().bottom, p.bbox().top) == (low, high)]
        if not matches:
            problems.append(f"pSD: no piece at y = {span(low, high)}")
            continue
        reach = db.Box(spec.psd_inset, low, width - spec.psd_inset, high)
        if not any((db.Region(reach) - db.Region(p)).is_empty() for p in matches):
            problems.append(f"pSD at y = {span(low, high)} does not cover "
                            f"x = {span(reach.left, reach.right)}")
        for piece in matches:
            pieces.remove(piece)
    for piece in pieces:
        box = piece.bbox()
        problems.append(f"pSD piece at y = {span(box.bottom, box.top)} is not in the template")
    return problems


def tap_problems(activ, cont, spec):
    problems = []
    extent = activ.bbox()
    for low, high in spec.taps:
        middle = (low + high) // 2
        taps = activ.interacting(db.Edges([db.Edge(extent.left, middle, extent.right, middle)]))
        if taps.is_empty():
            problems.append(f"no tap Activ at y = {span(low, high)}")
            continue
        for tap in taps.each():
            box = tap.bbox()
            if (box.bottom, box.top) != (low, high):
                problems.append(f"tap Activ at y = {span(box.bottom, box.top)}, "
                                f"template {span(low, high)}")

        contacts = list(cont.overlapping(taps).each())
        if not contacts:
            problems.append(f"no contact on the tap at y = {span(low, high)}")
        for contact in contacts:
            box = contact.bbox()
            centre_twice = box.left + box.right
            if not contact.is_box() or box.width() != spec.contact or box.height() != spec.contact:
                problems.append(f"tap contact at {box} is not a {um(spec.contact)} square")
            elif (centre_twice - 2 * spec.contact_x0) % (2 * spec.contact_pitch):
                problems.append(f"tap contact centred at x = {um(centre_twice / 2)} is off the "
                                f"grid {um(spec.contact_x0)} + {um(spec.contact_pitch)} k")
    return problems


def gds_problems(cell, spec, path):
    box = cell.boundary
    where = Path(path).name
    problems = []
    if cell.name != Path(path).stem:
        problems.append(f"{where}: top cell {cell.name} does not match the file name")
    if box.left != 0 or box.bottom != 0:
        problems.append(f"{where}: prBoundary starts at {um(box.left)}, {um(box.bottom)}, not 0, 0")
    problems += size_problems(box.width(), box.height(), spec, f"{where} prBoundary")

    layers = cell.layers
    problems += rail_problems(layers["metal1"], box.right, spec.rails, spec, f"{where} Metal1")
    problems += [f"{where}: {p}" for p in nwell_problems(layers["nwell"], box.right, spec)]
    problems += [f"{where}: {p}" for p in psd_problems(layers["psd"], box.right, spec)]
    problems += [f"{where}: {p}" for p in tap_problems(layers["activ"], layers["cont"], spec)]
    return problems


def check_gds(path, template, height="single"):
    spec = expected(template, height)
    return gds_problems(read_gds(path, spec), spec, path)


# LEF

@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)  # (layer, x1, y1, x2, y2)


@dataclass
class Macro:
    name: str
    size: tuple = None
    origin: tuple = None
    site: str = ""
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)


@dataclass
class Site:
    name: str
    size: tuple = None
    symmetry: str = ""
    site_class: str = ""


def lef_length(text, where):
    try:
        value = float(text) * 1000
    except ValueError:
        raise TemplateError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6:
        raise TemplateError(f"{where}: {text!r} is off the 0.001 um grid")
    return round(value)


def read_lef(path):
    """Macros and sites of a LEF in the form that ocdom.lef writes."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such LEF file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: cannot read LEF ({error})") from None

    macros, sites = {}, {}
    stack = []          # open blocks, innermost last
    layer = None
    ended = False
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise TemplateError(f"{where}: text after END LIBRARY")
        words = line.rstrip(";").split()
        statement = line.endswith(";")
        key = words[0]
        state = stack[-1][0] if stack else "library"

        def bad():
            return TemplateError(f"{where}: cannot parse {raw.strip()!r}")

        if state == "library":
            if statement and key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
                continue
            if line == "END LIBRARY":
                ended = True
            elif not statement and key == "MACRO" and len(words) == 2:
                macros[words[1]] = Macro(words[1])
                stack.append(("macro", macros[words[1]]))
            elif not statement and key == "SITE" and len(words) == 2:
                sites[words[1]] = Site(words[1])
                stack.append(("site", sites[words[1]]))
            else:
                raise bad()

        elif state == "site":
            site = stack[-1][1]
            if statement and key == "CLASS" and len(words) == 2:
                site.site_class = words[1]
            elif statement and key == "SYMMETRY":
                site.symmetry = " ".join(words[1:])
            elif statement and key == "SIZE" and len(words) == 4 and words[2] == "BY":
                site.size = (lef_length(words[1], where), lef_length(words[3], where))
            elif words == ["END", site.name] and not statement:
                stack.pop()
            else:
                raise bad()

        elif state == "macro":
            macro = stack[-1][1]
            if statement and key in ("CLASS", "FOREIGN", "SYMMETRY"):
                continue
            if statement and key == "ORIGIN" and len(words) == 3:
                macro.origin = (lef_length(words[1], where), lef_length(words[2], where))
            elif statement and key == "SIZE" and len(words) == 4 and words[2] == "BY":
                macro.size = (lef_length(words[1], where), lef_length(words[3], where))
            elif statement and key == "SITE" and len(words) == 2:
                macro.site = words[1]
            elif not statement and key == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise TemplateError(f"{where}: PIN {words[1]} appears twice")
                macro.pins[words[1]] = Pin()
                stack.append(("pin", words[1]))
            elif line == "OBS":
                stack.append(("obs", None))
                layer = None
            elif words == ["END", macro.name] and not statement:
                stack.pop()
            else:
                raise bad()

        elif state == "pin":
            pin = stack[-2][1].pins[stack[-1][1]]
            if statement and key == "DIRECTION" and len(words) == 2:
                pin.direction = words[1]
            elif statement and key == "USE" and len(words) == 2:
                pin.use = words[1]
            elif statement and key == "SHAPE":
                continue
            elif line == "PORT":
                stack.append(("port", pin))
                layer = None
            elif words == ["END", stack[-1][1]] and not statement:
                stack.pop()
            else:
                raise bad()

        elif state in ("port", "obs"):
            target = stack[-1][1].rects if state == "port" else stack[-2][1].obs
            if statement and key == "LAYER" and len(words) == 2:
                layer = words[1]
            elif statement and key == "RECT" and len(words) == 5 and layer:
                x1, y1, x2, y2 = (lef_length(word, where) for word in words[1:])
                if x1 >= x2 or y1 >= y2:
                    raise TemplateError(f"{where}: empty or inverted RECT")
                target.append((layer, x1, y1, x2, y2))
            elif line == "END":
                stack.pop()
            else:
                raise bad()

    if stack or not ended:
        raise TemplateError(f"{path}: ends before END LIBRARY")
    return macros, sites


def crosses(low, high, tracks, margin):
    # Crossed: a pin rectangle reaches 0.08 um past the track each side, so a 0.16 um wire lands.
    offset, pitch = tracks
    first = -((offset - low - margin) // pitch)
    return offset + first * pitch <= high - margin


def track_problems(macro, spec, where):
    problems = []
    for name, pin in macro.pins.items():
        if pin.use in ("POWER", "GROUND"):
            continue
        rects = [rect for rect in pin.rects if rect[0] == "Metal1"]
        if len(rects) != len(pin.rects) or not rects:
            problems.append(f"{where}: pin {name} is not on Metal1 only")
            continue
        if not any(crosses(x1, x2, spec.x_tracks, spec.pin_margin) for _, x1, _, x2, _ in rects):
            problems.append(f"{where}: no vertical track crosses pin {name}")
        if not any(crosses(y1, y2, spec.y_tracks, spec.pin_margin) for _, _, y1, _, y2 in rects):
            problems.append(f"{where}: no horizontal track crosses pin {name}")
    return problems


def read_macro(path):
    macros, sites = read_lef(path)
    if list(macros) != [Path(path).stem] or sites:
        raise TemplateError(f"{path}: expected only MACRO {Path(path).stem}, "
                            f"found {', '.join(list(macros) + list(sites)) or 'nothing'}")
    macro = macros[Path(path).stem]
    if macro.size is None:
        raise TemplateError(f"{path}: MACRO {macro.name} has no SIZE")
    return macro


def lef_problems(macro, spec, path):
    where = Path(path).name
    width, cell_height = macro.size
    problems = size_problems(width, cell_height, spec, f"{where} SIZE")
    if macro.origin != (0, 0):
        problems.append(f"{where}: ORIGIN is not 0 0")
    if macro.site != spec.site:
        problems.append(f"{where}: SITE {macro.site or 'missing'}, template {spec.site}")

    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        pin = macro.pins.get(net)
        if pin is None or pin.use != use:
            problems.append(f"{where}: no {net} pin with USE {use}")
            continue
        rails = [(name, y) for name, y in spec.rails if name == net]
        metal = db.Region([db.Box(*rect[1:]) for rect in pin.rects if rect[0] == "Metal1"])
        problems += rail_problems(metal.merged(), width, rails, spec, f"{where} {net}")

    problems += track_problems(macro, spec, where)
    return problems


def check_lef(path, template, height="single"):
    spec = expected(template, height)
    return lef_problems(read_macro(path), spec, path)


def check_cell(gds, lef, template, height="single"):
    """Every template check on one cell's GDS and LEF."""
    spec = expected(template, height)
    cell = read_gds(gds, spec)
    macro = read_macro(lef)
    problems = gds_problems(cell, spec, gds) + lef_problems(macro, spec, lef)

    box = cell.boundary
    if macro.size != (box.width(), box.height()):
        width, height = macro.size
        problems.append(f"{Path(lef).name}: SIZE {um(width)} BY {um(height)} differs "
                        f"from prBoundary {um(box.width())} BY {um(box.height())}")
    return problems


def check_sites_lef(path, template):
    spec = expected(template, "double")
    macros, sites = read_lef(path)
    if macros or list(sites) != [spec.site]:
        raise TemplateError(f"{path}: expected only SITE {spec.site}")
    site = sites[spec.site]
    problems = []
    if site.site_class != "CORE":
        problems.append(f"{path}: SITE {site.name} CLASS {site.site_class or 'missing'}, "
                        "expected CORE")
    if site.symmetry != template["site"]["symmetry"]:
        problems.append(f"{path}: SITE {site.name} SYMMETRY {site.symmetry or 'missing'}, "
                        f"template {template['site']['symmetry']}")
    if site.size != (spec.site_width, spec.height):
        problems.append(f"{path}: SITE {site.name} SIZE differs from "
                        f"{um(spec.site_width)} BY {um(spec.height)}")
    return problems
