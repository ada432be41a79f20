import csv
import json
import math
import pathlib
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest
from PIL import Image

from ocdom import datasheet, liberty
from ocdom.cell import read_cell

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "fixtures" / "signoff_run"
PAGES = ROOT / "doc" / "datasheets"
GDS = ROOT / "build" / "gds"
CELL = "ocd_dand2_1"
DOUBLE = "ocd_modl4_1"
CORNERS = ("tt", "ss")

# the speed row's point (96.6 ps, 23.4 fF), as indices of the 7 by 7 tables
SLEW = 1
LOAD = 1

# least cap height of a pin label on the printed page, and least RGB distance of its colour from a layer's
LABEL_MM = 2.0
LABEL_CONTRAST = 80


@pytest.fixture(scope="module")
def libraries():
    return {corner: liberty.read(ROOT / "lib" / f"ocdom_{corner}.lib") for corner in CORNERS}


def at_point(group, kind):
    return liberty.values(group.one(kind))[SLEW][LOAD]


def energy(cell, related, kind):
    groups = [group for group in cell.one("pin", "Z").find("internal_power")
              if group.attributes["related_pin"] == related]
    assert len(groups) == 1, related
    return at_point(groups[0], kind)


def constraint(cell, pin, kind):
    groups = [group for group in cell.one("pin", pin).find("timing") if group.attributes["timing_type"] == kind]
    assert len(groups) == 1, (pin, kind)
    return liberty.values(groups[0].one("fall_constraint"))


def setup_at_row_slew(library, cell, pin):
    """The setup table read by hand at the row's slew on the pin and on CLK, between the
    first two index points of the table, where 96.6 ps lies."""
    rows = constraint(cell, pin, "setup_rising")
    index = [float(value) for value in library.one("lu_table_template", "constraint_4x4").attributes["index_1"][0]
             .split(",")]
    slew = float(library.one("lu_table_template", "delay_7x7").attributes["index_1"][0].split(",")[SLEW])
    share = (slew - index[0]) / (index[1] - index[0])
    near = rows[0][0] + (rows[0][1] - rows[0][0]) * share
    far = rows[1][0] + (rows[1][1] - rows[1][0]) * share
    return near + (far - near) * share


def agrees(printed, expected):
    """Within half a unit of the printed figure's last digit."""
    decimals = len(printed.partition(".")[2])
    return abs(float(printed) - expected) <= 0.5 * 10 ** -decimals + 1e-9


def read_tables(path):
    """The page's tables by their first heading, as rows of {heading: value}, and its text."""
    tables, texts = {}, []
    for kind, content in datasheet.read_page(path):
        if kind == "table":
            tables[content[0][0]] = [dict(zip(content[0], row)) for row in content[1:]]
        elif kind == "text":
            texts.append(content)
    return tables, " ".join(texts)


def delay_row(path, slew="96.6", load="23.4"):
    tables, _ = read_tables(path)
    rows = [row for row in tables["Slew (ps)"] if (row["Slew (ps)"], row["Load (fF)"]) == (slew, load)]
    assert len(rows) == 1
    return rows[0]


def copy_run(tmp_path):
    return shutil.copytree(RUN, tmp_path / "run")


def copy_lib(tmp_path):
    lib = tmp_path / "lib"
    lib.mkdir()
    for corner in CORNERS:
        shutil.copy(ROOT / "lib" / f"ocdom_{corner}.lib", lib)
    return lib


def edit_values(run, row, where, **fields):
    """Change one row of the run's values.csv, or drop it when no fields are given."""
    path = run / "spec" / "values.csv"
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header, rows = reader.fieldnames, list(reader)
    found = [line for line in rows if (line["row"], line["where"]) == (row, where)]
    assert len(found) == 1, f"{path}: no row {row} at {where}"
    if fields:
        found[0].update(fields)
    else:
        rows.remove(found[0])
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, header, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def cell_text(path):
    text = path.read_text()
    start = text.index(f"cell ({CELL})")
    end = text.index("\n  cell (", start)
    return text, start, end


def rename_cell(path):
    text, start, _ = cell_text(path)
    path.write_text(text[:start] + text[start:].replace(f"cell ({CELL})", "cell (ocd_dand2_9)", 1))


def garble_first(path, kind):
    text, start, _ = cell_text(path)
    quote = text.index('"', text.index(f"{kind} (", start)) + 1
    path.write_text(text[:quote] + "abc" + text[quote:])


def trade_data_arcs(path):
    """A and B of the cell trade their combinational tables."""
    text, start, end = cell_text(path)
    arc = '        related_pin : "{}";\n        timing_sense'
    block = text[start:end]
    assert block.count(arc.format("A")) == 1 and block.count(arc.format("B")) == 1
    block = block.replace(arc.format("A"), "@").replace(arc.format("B"), arc.format("A")).replace("@", arc.format("B"))
    path.write_text(text[:start] + block + text[end:])


def drop_version(run):
    report = json.loads((run / "report.json").read_text())
    del report["version"]
    (run / "report.json").write_text(json.dumps(report))


# the committed page against the Liberty

def blank_picture(path, size):
    Image.new("RGB", size, "white").save(path)
    return path


def test_dand2_page_agrees_with_the_liberty(libraries):
    tables, text = read_tables(PAGES / f"{CELL}.md")
    cells = {corner: libraries[corner].one("cell", CELL) for corner in CORNERS}

    # area and pins
    area = tables["Function during evaluate"][0]["Area"].split()
    assert area[1] == "um2" and agrees(area[0], float(cells["tt"].attributes["area"]))
    pins = {row["Pin"]: row for row in tables["Pin"]}
    for corner, cell in cells.items():
        for pin in ("CLK", "A", "B"):
            capacitance = float(cell.one("pin", pin).attributes["capacitance"]) * 1000
            assert agrees(pins[pin][f"Capacitance {corner} (fF)"], capacitance), (corner, pin)
            assert agrees(pins[pin][f"Energy {corner} (fJ)"], energy(cell, pin, "rise_power") * 1000), (corner, pin)
        for pin in ("A", "B"):
            setup = setup_at_row_slew(libraries[corner], cell, pin) * 1000
            assert agrees(pins[pin][f"Setup {corner} (ps)"], setup), (corner, pin)
            assert constraint(cell, pin, "hold_falling") == [[0.0]], (corner, pin)
    assert "must stay high until CLK falls, a hold of 0 ps to the falling edge" in text

    # pulse widths and precharge energy in the text
    pulses = re.search(r"Minimum CLK high (\d+) ps \(tt\) and (\d+) ps \(ss\), "
                       r"minimum CLK low (\d+) ps \(tt\) and (\d+) ps \(ss\)", text)
    precharge = re.search(r"takes ([\d.]+) fJ at tt and ([\d.]+) fJ at ss", text)
    assert pulses and precharge
    for index, corner in enumerate(CORNERS):
        clock = cells[corner].one("pin", "CLK").attributes
        assert agrees(pulses.group(1 + index), float(clock["min_pulse_width_high"]) * 1000), corner
        assert agrees(pulses.group(3 + index), float(clock["min_pulse_width_low"]) * 1000), corner
        assert agrees(precharge.group(1 + index), energy(cells[corner], "CLK", "fall_power") * 1000), corner

    # delays at the point
    row = delay_row(PAGES / f"{CELL}.md")
    template = libraries["tt"].one("lu_table_template", "delay_7x7").attributes
    assert agrees(row["Slew (ps)"], float(template["index_1"][0].split(",")[SLEW]) * 1000)
    assert agrees(row["Load (fF)"], float(template["index_2"][0].split(",")[LOAD]) * 1000)
    rise, fall = {}, {}
    for corner, cell in cells.items():
        rise[corner] = at_point(liberty.arc(cell, "Z", "CLK", "rising_edge"), "cell_rise") * 1000
        fall[corner] = at_point(liberty.arc(cell, "Z", "CLK", "falling_edge"), "cell_fall") * 1000
        assert agrees(row[f"CLK rise {corner}"], rise[corner]), corner
        assert agrees(row[f"CLK fall {corner}"], fall[corner]), corner
        data = {pin: at_point(liberty.arc(cell, "Z", pin, "combinational"), "cell_rise") * 1000 for pin in "AB"}
        printed, pin = re.fullmatch(r"(\d+) \((\w+)\)", row[f"Slowest input {corner}"]).groups()
        assert abs(data["A"] - data["B"]) > 1 and pin == max(data, key=data.get), corner
        assert agrees(printed, data[pin]), corner

    # the rounding tells corners, edges and a factor of 2 apart
    assert not agrees(row["CLK rise tt"], rise["ss"])
    assert not agrees(row["CLK rise tt"], fall["tt"])
    assert not agrees(row["CLK rise tt"], 2 * rise["tt"])


def test_pages_of_the_fixture_run_are_the_committed_pages(tmp_path):
    cells = datasheet.built_cells()
    assert len(cells) == 5 and sorted(path.stem for path in PAGES.glob("*.md")) == cells
    assert datasheet.write_pages(cells, ROOT / "lib", RUN, tmp_path) == cells
    for name in cells:
        assert (tmp_path / f"{name}.md").read_text() == (PAGES / f"{name}.md").read_text(), name


# missing and garbled inputs

@pytest.mark.parametrize("change, message", [
    (lambda run: (run / "spec" / "table.md").unlink(), "no spec/table.md"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv"),
    (lambda run: edit_values(run, f"share_margin_{CELL}", "tt", value="abc"), "'abc' is not a number"),
    (lambda run: edit_values(run, f"share_margin_{CELL}", "ss", unit="V"), "in 'V', expected 'mV'"),
    (drop_version, "report.json: no version"),
], ids=["no table", "no values", "garbled value", "wrong unit", "no version"])
def test_bad_run_fails_before_any_page(change, message, tmp_path):
    run = copy_run(tmp_path)
    change(run)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.write_pages([CELL], ROOT / "lib", run, tmp_path / "out")
    assert not list((tmp_path / "out").glob("*"))


@pytest.mark.parametrize("corner, change, message", [
    ("ss", rename_cell, f"ocdom_ss: no cell {CELL}"),
    ("tt", lambda path: garble_first(path, "cell_fall"), f"ocdom_tt, cell {CELL}, Z: cell_fall: values are not"),
    ("ss", lambda path: garble_first(path, "fall_constraint"), f"ocdom_ss, cell {CELL}, pin A, setup_rising: "
                                                                "fall_constraint: values are not"),
], ids=["no cell", "garbled table", "garbled constraint"])
def test_bad_liberty_fails_before_any_page(corner, change, message, tmp_path):
    lib = copy_lib(tmp_path)
    change(lib / f"ocdom_{corner}.lib")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.write_pages(datasheet.built_cells(), lib, RUN, tmp_path / "out")
    assert not list((tmp_path / "out").glob("*"))


def test_missing_bench_row_is_not_measured_at_that_corner_only(tmp_path):
    run = copy_run(tmp_path)
    edit_values(run, f"hold_margin_{CELL}", "tt")
    datasheet.write_pages([CELL], ROOT / "lib", run, tmp_path / "out")
    tables, _ = read_tables(tmp_path / "out" / f"{CELL}.md")
    hold = next(row for row in tables["Bench figure on the extracted cell"]
                if row["Bench figure on the extracted cell"] == "Hold margin")
    assert hold["tt"] == "not measured"
    value, unit = hold["ss"].split()
    assert unit == "mV" and agrees(value, datasheet.read_values(RUN)[(f"hold_margin_{CELL}", "ss")][0])


# slowest input

def test_slowest_input_names_the_slower_pin_in_either_order(tmp_path):
    # B is the slower at the point in the committed Liberty, and A once the two trade tables
    lib = copy_lib(tmp_path)
    for corner in CORNERS:
        trade_data_arcs(lib / f"ocdom_{corner}.lib")
    rows = {}
    for source, slower in ((ROOT / "lib", "B"), (lib, "A")):
        datasheet.write_pages([CELL], source, RUN, tmp_path / slower)
        rows[slower] = delay_row(tmp_path / slower / f"{CELL}.md")
        for corner in CORNERS:
            assert rows[slower][f"Slowest input {corner}"].endswith(f"({slower})"), corner
    for corner in CORNERS:
        assert rows["A"][f"Slowest input {corner}"].split()[0] == rows["B"][f"Slowest input {corner}"].split()[0]


# picture and PDF

def test_pdf_is_one_page_with_a_layout_picture(tmp_path):
    if shutil.which("pdftoppm") is None:
        pytest.fail("pdftoppm is not on PATH, install poppler-utils")
    datasheet.render([CELL], PAGES, GDS, tmp_path)

    picture = Image.open(tmp_path / f"{CELL}.png").convert("L")
    drawn = sum(picture.histogram()[:255])
    assert drawn > 0.05 * picture.width * picture.height

    subprocess.run(["pdftoppm", "-png", "-r", "30", str(tmp_path / f"{CELL}.pdf"), str(tmp_path / "sheet")],
                   check=True, capture_output=True)
    assert len(list(tmp_path.glob("sheet*.png"))) == 1


def test_page_longer_than_one_sheet_fails(tmp_path):
    lines = (PAGES / f"{CELL}.md").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| Slew (ps)"))
    table = lines[start:lines.index("", start) + 1]
    page = tmp_path / "long.md"
    page.write_text("\n".join(lines + [""] + table * 20) + "\n")
    picture = blank_picture(tmp_path / "picture.png", (120, 60))
    with pytest.raises(datasheet.DatasheetError, match="pages, not one"):
        datasheet.write_pdf(page, picture, tmp_path / "long.pdf")
    assert not (tmp_path / "long.pdf").exists()


def test_page_without_the_generated_line_fails(tmp_path):
    lines = (PAGES / f"{CELL}.md").read_text().splitlines()
    assert lines[0] == datasheet.FIRST_LINE
    page = tmp_path / "edited.md"
    page.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="not a page that ocdom/datasheet.py wrote"):
        datasheet.write_pdf(page, tmp_path / "picture.png", tmp_path / "edited.pdf")
    assert not (tmp_path / "edited.pdf").exists()


def label_rows(picture, box):
    """Rows of a box that hold a pixel of the label colour."""
    left, top, right, bottom = (round(value) for value in box)
    return sum(any(picture.getpixel((x, y)) == datasheet.LABEL_COLOUR for x in range(left, right))
               for y in range(top, bottom))


@pytest.mark.parametrize("name", [CELL, DOUBLE])
def test_every_pin_label_reads_at_its_pin(name, tmp_path):
    labels = datasheet.draw_picture(GDS / f"{name}.gds", tmp_path / "picture.png")
    picture = Image.open(tmp_path / "picture.png").convert("RGB")
    cell = read_cell(ROOT / "cells" / name / "cell.toml")
    assert {label for label, _, _ in labels} == set(cell["inputs"] + cell["outputs"] + ["VDD", "VSS"])

    # each label covers its pin and is at least LABEL_MM tall at the page's picture width
    cap = LABEL_MM * picture.width / datasheet.PICTURE_MM
    for label, (x, y), box in labels:
        assert box[0] <= x <= box[2] and box[1] <= y <= box[3], label
        assert label_rows(picture, box) >= cap, label

    # no two labels overlap
    for index, (label, _, box) in enumerate(labels):
        for other, _, other_box in labels[index + 1:]:
            assert not datasheet.overlap(box, other_box), (label, other)


def test_label_colour_stands_off_every_layer_colour():
    layers = ElementTree.parse(datasheet.LAYER_PROPERTIES).getroot().iter("properties")
    colours = {layer.findtext(key) for layer in layers for key in ("fill-color", "frame-color")} - {None}
    assert len(colours) > 10
    for colour in colours:
        rgb = [int(colour[index:index + 2], 16) for index in (1, 3, 5)]
        assert math.dist(rgb, datasheet.LABEL_COLOUR) >= LABEL_CONTRAST, colour


def crowded_layout(path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(8, 2)).insert(db.Box(0, 0, 200, 200))
    for index in range(20):
        top.shapes(layout.layer(8, 25)).insert(db.Text(f"PIN{index}", 100, 100))
    layout.write(str(path))


def unlabelled_layout(path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(8, 2)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(8, 25)).insert(db.Text("X", 2000, 2000))
    layout.write(str(path))


@pytest.mark.parametrize("write, message", [
    (lambda path: path.write_bytes(b"not a layout"), "bad.gds: "),
    (unlabelled_layout, "no pin labels"),
    (crowded_layout, "no room for the label of PIN"),
], ids=["garbled", "no pin labels", "crowded"])
def test_layout_without_readable_pin_labels_fails(write, message, tmp_path):
    write(tmp_path / "bad.gds")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.draw_picture(tmp_path / "bad.gds", tmp_path / "bad.png")
    assert not (tmp_path / "bad.png").exists()


def test_empty_layout_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell(CELL)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(datasheet.DatasheetError, match="empty layout"):
        datasheet.draw_picture(tmp_path / "empty.gds", tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_text_the_pdf_font_cannot_set_fails(tmp_path):
    page = tmp_path / "wide.md"
    page.write_text((PAGES / f"{CELL}.md").read_text().replace("2-input domino AND.", "AND, VM \u2265 0.6 V."))
    picture = blank_picture(tmp_path / "picture.png", (120, 60))
    with pytest.raises(datasheet.DatasheetError, match="wide.md"):
        datasheet.write_pdf(page, picture, tmp_path / "wide.pdf")
    assert not (tmp_path / "wide.pdf").exists()


def test_picture_past_the_foot_of_the_page_fails(tmp_path):
    picture = blank_picture(tmp_path / "tall.png", (60, 600))
    with pytest.raises(datasheet.DatasheetError, match="past the foot"):
        datasheet.write_pdf(PAGES / f"{CELL}.md", picture, tmp_path / "tall.pdf")
    assert not (tmp_path / "tall.pdf").exists()


def test_pages_say_what_the_bench_figures_hold_for():
    pages = {name: (PAGES / f"{name}.md").read_text() for name in datasheet.built_cells()}
    for text in pages.values():
        assert "60 ps ramps" in text and "taken with every input low" in text
    stacked = {name for name, text in pages.items() if "droops sooner in the other false states" in text}
    assert stacked == {"ocd_dand2_1", "ocd_dao22_1", "ocd_modl4_1"}
    keeper = {name for name, text in pages.items() if "counts the keeper of the node of G4 alone" in text}
    assert keeper == {"ocd_modl4_1"}
