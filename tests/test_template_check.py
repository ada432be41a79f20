"""Template checks on small cells drawn here, each sound or with one fault."""

from pathlib import Path

import klayout.db as db
import pytest

from ocdom import lef
from ocdom.template_check import (TemplateError, check_cell, check_gds, check_lef,
                                  check_sites_lef, load_template)

TEMPLATE = load_template()
LAYERS = {key: tuple(value) for key, value in TEMPLATE["layers"].items()}
ROW = TEMPLATE["site"]["height"]
SITE = TEMPLATE["site"]["width"]
RAIL = TEMPLATE["rail"]["width"]
NWELL = TEMPLATE["nwell"]
PSD = TEMPLATE["psd"]
TAP = TEMPLATE["tap"]


def mirror(box, flip):
    x1, y1, x2, y2 = box
    return (x1, 2 * ROW - y2, x2, 2 * ROW - y1) if flip else box


def draw(folder, name="ocd_case_1", height="single", width=5 * SITE, rail_width=RAIL,
         rail_end=None, vss_shift=0.0, nwell_overhang=NWELL["overhang"],
         psd_inset=PSD["edge_inset"], contact_x0=TAP["contact_x0"],
         pin_a=(0.40, 1.26, 0.56, 2.10), pin_z=(1.70, 0.76, 2.14, 1.00), extra=()):
    """Write gds/<name>.gds and cells/<name>/cell.toml under folder.

    The sound cell follows tech/template.toml. Pin A lies exactly at the
    vertical track limit (x = 0.48 with 0.08 on each side) and pin Z at the
    horizontal one (y = 0.84 with 0.08 below).
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def add(layer, box):
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))

    def label(text, x, y):
        index = layout.layer(*LAYERS["metal1_label"])
        top.shapes(index).insert(db.DText(text, x, y))

    rows = [False, True] if height == "double" else [False]
    half = rail_width / 2
    vss_y = TEMPLATE["rail"]["vss_y"] + vss_shift
    vdd_y = TEMPLATE["rail"]["vdd_y"]
    for flip in rows:
        # rails and their straps
        for net, y, strap in (("VSS", vss_y, (0.90, 0.0, 1.10, 1.00)),
                              ("VDD", vdd_y, (0.90, 2.80, 1.10, ROW))):
            rail = mirror((0, y - half, rail_end or width, y + half), flip)
            add("metal1", rail)
            add("metal1_pin", rail)
            add("metal1", mirror(strap, flip))
            label(net, width / 2, (rail[1] + rail[3]) / 2)

        # wells, implants and taps
        low, high = NWELL["y"]
        add("nwell", mirror((-nwell_overhang, low, width + nwell_overhang, high), flip))
        for low, high in (PSD["tap_y"], PSD["pmos_y"]):
            add("psd", mirror((psd_inset, low, width - psd_inset, high), flip))
        side = TAP["contact"] / 2
        for low, high in (TAP["substrate_activ_y"], TAP["well_activ_y"]):
            add("activ", mirror((0.07, low, width - 0.07, high), flip))
            centre = (low + high) / 2
            x = contact_x0
            while x + side <= width - 0.14:
                add("cont", mirror((x - side, centre - side, x + side, centre + side), flip))
                x += TAP["contact_pitch"]

    # signal pins and the internal net X
    for net, box in (("A", pin_a), ("Z", pin_z)):
        add("metal1", box)
        add("metal1_pin", box)
        label(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    add("metal1", (1.30, 1.20, 1.50, 2.60))
    add("metal1", (1.30, 2.40, 2.10, 2.60))
    label("X", 1.40, 1.80)

    add("prboundary", (0, 0, width, ROW * len(rows)))
    for layer, box in extra:
        add(layer, box)

    gds = Path(folder) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    toml = Path(folder) / "cells" / name / "cell.toml"
    toml.parent.mkdir(parents=True, exist_ok=True)
    toml.write_text(f'name = "{name}"\ninputs = ["A"]\noutputs = ["Z"]\n'
                    f'height = "{height}"\nsites = {round(width / SITE)}\n')
    return gds


def build(folder, height="single", **faults):
    """Draw a cell and write its LEF with ocdom.lef; return both paths."""
    gds = draw(folder, height=height, **faults)
    name, text = lef.macro_lef(gds, cells=Path(folder) / "cells")
    path = Path(folder) / "lef" / f"{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return gds, path


def problems_of(folder, height="single", **faults):
    gds, path = build(folder, height, **faults)
    return check_cell(gds, path, TEMPLATE, height)


def only_about(problems, word):
    return bool(problems) and all(word in problem for problem in problems)


# sound cells

def test_sound_cell_passes(tmp_path):
    assert problems_of(tmp_path) == []


def test_sound_double_height_cell_passes(tmp_path):
    assert problems_of(tmp_path, "double") == []


def test_sound_cell_fails_as_double_height(tmp_path):
    gds, path = build(tmp_path)
    assert check_cell(gds, path, TEMPLATE, "double") != []


# rails

def test_narrow_rail_fails_in_gds_and_lef(tmp_path):
    gds, path = build(tmp_path, rail_width=RAIL - 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "rail")
    assert only_about(check_lef(path, TEMPLATE), "rail")


def test_wide_rail_fails(tmp_path):
    assert only_about(problems_of(tmp_path, rail_width=RAIL + 0.01), "rail")


def test_high_rail_fails_in_gds_and_lef(tmp_path):
    gds, path = build(tmp_path, vss_shift=0.01)
    assert only_about(check_gds(gds, TEMPLATE), "VSS rail")
    assert only_about(check_lef(path, TEMPLATE), "VSS rail")


def test_low_rail_fails(tmp_path):
    assert only_about(problems_of(tmp_path, vss_shift=-0.01), "VSS rail")


def test_rail_short_of_cell_edge_fails(tmp_path):
    problems = problems_of(tmp_path, rail_end=2.39)
    assert only_about(problems, "rail across the cell width")
    assert len(problems) == 4


def test_double_height_top_rail_high_fails(tmp_path):
    problems = problems_of(tmp_path, "double", extra=[("metal1", (0, 7.78, 2.40, 7.79))])
    assert only_about(problems, "VSS rail spans y = 7.34..7.79")


# wells, implants and taps

def test_nwell_short_of_overhang_fails(tmp_path):
    gds = draw(tmp_path, nwell_overhang=NWELL["overhang"] - 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "NWell")


def test_nwell_past_overhang_fails(tmp_path):
    gds = draw(tmp_path, nwell_overhang=NWELL["overhang"] + 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "NWell")


def test_psd_past_edge_inset_fails(tmp_path):
    gds = draw(tmp_path, psd_inset=PSD["edge_inset"] + 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "pSD")


def test_extra_psd_piece_fails(tmp_path):
    gds = draw(tmp_path, extra=[("psd", (0.5, 0.6, 1.0, 1.0))])
    assert only_about(check_gds(gds, TEMPLATE), "not in the template")


def test_tap_activ_off_template_fails(tmp_path):
    gds = draw(tmp_path, extra=[("activ", (0.07, 0.10, 0.50, 0.16))])
    assert only_about(check_gds(gds, TEMPLATE), "tap Activ")


def test_tap_contact_off_grid_fails(tmp_path):
    gds = draw(tmp_path, contact_x0=TAP["contact_x0"] + 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "off the grid")


def test_tap_contact_off_grid_left_fails(tmp_path):
    gds = draw(tmp_path, contact_x0=TAP["contact_x0"] - 0.01)
    assert only_about(check_gds(gds, TEMPLATE), "off the grid")


def test_tap_contact_not_square_fails(tmp_path):
    gds = draw(tmp_path, extra=[("cont", (0.16, -0.08, 0.33, 0.08))])
    assert only_about(check_gds(gds, TEMPLATE), "is not a 0.16 square")


def test_missing_tap_contact_fails(tmp_path):
    gds = draw(tmp_path, contact_x0=9.0)
    assert only_about(check_gds(gds, TEMPLATE), "no contact on the tap")


# size

def test_width_off_site_grid_fails(tmp_path):
    assert only_about(problems_of(tmp_path, width=5 * SITE + 0.01), "not a multiple of 0.48")


def test_size_differs_from_boundary_fails(tmp_path):
    gds, path = build(tmp_path)
    path.write_text(path.read_text().replace("SIZE 2.4 BY 3.78", "SIZE 2.88 BY 3.78"))
    problems = check_cell(gds, path, TEMPLATE)
    assert any("differs from prBoundary" in problem for problem in problems)


# pins on tracks

def test_pin_past_vertical_track_limit_fails(tmp_path):
    for pin in ((0.41, 1.26, 0.56, 2.10), (0.40, 1.26, 0.55, 2.10)):
        folder = tmp_path / str(pin[0] + pin[2])
        assert only_about(problems_of(folder, pin_a=pin), "no vertical track crosses pin A")


def test_pin_at_vertical_track_limit_passes(tmp_path):
    assert problems_of(tmp_path, pin_a=(0.40, 1.26, 0.56, 2.10)) == []


def test_pin_past_horizontal_track_limit_fails(tmp_path):
    for pin in ((1.70, 0.77, 2.14, 1.00), (1.70, 0.76, 2.14, 0.91)):
        folder = tmp_path / str(pin[1] + pin[3])
        assert only_about(problems_of(folder, pin_z=pin), "no horizontal track crosses pin Z")


def test_pin_at_horizontal_track_limit_passes(tmp_path):
    assert problems_of(tmp_path, pin_z=(1.70, 0.76, 2.14, 0.92)) == []


# unreadable inputs

def test_missing_gds_fails(tmp_path):
    _, path = build(tmp_path)
    with pytest.raises(TemplateError, match="no such GDS"):
        check_cell(tmp_path / "gds" / "ocd_none_1.gds", path, TEMPLATE)


def test_garbled_gds_fails(tmp_path):
    gds, path = build(tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(TemplateError, match="cannot read GDS"):
        check_cell(gds, path, TEMPLATE)
    gds.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(TemplateError, match="cannot read GDS"):
        check_gds(gds, TEMPLATE)


def test_gds_without_boundary_fails(tmp_path):
    gds = draw(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*LAYERS["prboundary"])).clear()
    layout.write(str(gds))
    with pytest.raises(TemplateError, match="prBoundary"):
        check_gds(gds, TEMPLATE)


def test_missing_lef_fails(tmp_path):
    gds, _ = build(tmp_path)
    with pytest.raises(TemplateError, match="no such LEF"):
        check_cell(gds, tmp_path / "lef" / "ocd_none_1.lef", TEMPLATE)


def test_truncated_lef_fails(tmp_path):
    gds, path = build(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(TemplateError):
        check_cell(gds, path, TEMPLATE)


def test_garbled_lef_line_fails(tmp_path):
    gds, path = build(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("RECT 0.4 1.26", "RECT 0.4 l.26"))
    with pytest.raises(TemplateError, match="not a number"):
        check_lef(path, TEMPLATE)
    path.write_text(text.replace("  PIN A\n", "  PIN A B\n"))
    with pytest.raises(TemplateError, match="cannot parse"):
        check_lef(path, TEMPLATE)


def test_lef_of_another_cell_fails(tmp_path):
    gds, path = build(tmp_path)
    other = path.with_name("ocd_other_1.lef")
    other.write_text(path.read_text())
    with pytest.raises(TemplateError, match="expected only MACRO ocd_other_1"):
        check_lef(other, TEMPLATE)


# double-height site

def test_sites_lef_passes(tmp_path):
    path = tmp_path / "ocdom_sites.lef"
    path.write_text(lef.sites_lef(TEMPLATE))
    assert check_sites_lef(path, TEMPLATE) == []


def test_sites_lef_wrong_size_fails(tmp_path):
    path = tmp_path / "ocdom_sites.lef"
    path.write_text(lef.sites_lef(TEMPLATE).replace("BY 7.56", "BY 7.14"))
    assert only_about(check_sites_lef(path, TEMPLATE), "SIZE")
