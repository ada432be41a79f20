"""The double-height frame of ocdom.layout.double held to the template."""

from ocdom.layout.double import DoubleDrawing, strap
from ocdom.template_check import check_gds, load_template

TEMPLATE = load_template()


def test_frame_fits_template(tmp_path):
    drawing = DoubleDrawing("ocd_frame_1", 14)
    path = tmp_path / "ocd_frame_1.gds"
    drawing.write(path)
    assert check_gds(path, TEMPLATE, "double") == []
    assert check_gds(path, TEMPLATE, "single") != []


def test_upper_half_is_mirrored(tmp_path):
    drawing = DoubleDrawing("ocd_frame_1", 14)
    assert drawing.lower.y(0.5) == 0.5
    assert drawing.upper.y(0.5) == 7.06
    assert drawing.upper.y(3.78) == 3.78


def test_strap_encloses_its_vias(tmp_path):
    drawing = DoubleDrawing("ocd_frame_1", 14)
    strap(drawing, 3.0, 6.5, 1.0)
    layers = drawing.layers
    metal2 = [shape.box for shape in drawing.cell.shapes(layers["metal2"]).each()]
    vias = [shape.box for shape in drawing.cell.shapes(layers["via1"]).each()]
    assert len(metal2) == 1 and len(vias) == 2
    for via in vias:
        assert metal2[0].contains(via.p1) and metal2[0].contains(via.p2)
        assert via.left - metal2[0].left == 5
