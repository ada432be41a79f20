"""Every built cell's GDS and LEF held to tech/template.toml."""

import tomllib
from pathlib import Path

import pytest

from ocdom.lef import SITES_LEF
from ocdom.template_check import check_cell, check_sites_lef, load_template

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
LEF = ROOT / "build" / "lef"
TEMPLATE = load_template()

# A cell with only a GDS or only a LEF is listed too, so it fails on the missing view.
BUILT = sorted({path.stem for path in GDS.glob("*.gds")}
               | {path.stem for path in LEF.glob("*.lef") if path.name != SITES_LEF})


def cell_height(name):
    with open(ROOT / "cells" / name / "cell.toml", "rb") as file:
        return tomllib.load(file)["height"]


# An empty list would make pytest skip, so None stands in and fails.
@pytest.mark.parametrize("name", BUILT or [None])
def test_cell_fits_template(name):
    assert name is not None, f"no GDS in {GDS} and no LEF in {LEF}: build the cells first"
    problems = check_cell(GDS / f"{name}.gds", LEF / f"{name}.lef", TEMPLATE, cell_height(name))
    assert problems == []


def test_double_height_site():
    assert check_sites_lef(LEF / SITES_LEF, TEMPLATE) == []
