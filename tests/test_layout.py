# ---------------------------------------------------------------------------
# test_layout.py  drawn core script: reader, vias and the built GDS
# ---------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout"

spec = importlib.util.spec_from_file_location("lna_core_layout", ROOT / "layout/lna_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

PORTS = ["b1", "e1", "c1", "c2", "out", "vcc", "vss", "ref1", "refs", "refl1", "refl2", "refl4"]
PROBES = ["q1c", "q2c"] + [f"emit2_{n}" for n in range(8)]


# ---------------------------------------------------------------------------
# Schematic reader
# ---------------------------------------------------------------------------
def test_reader_takes_ports_continuations_and_params():
    ports, inst = layout.read_schematic(CASES / "small_core.spice")
    assert ports == PORTS
    assert sorted(inst) == ["xcin", "xcwb", "xq1_00", "xq1_01", "xrf1"]
    assert inst["xq1_01"] == (["q1c", "base1", "e1", "vss"], "npn13G2", {"Nx": "2"})
    assert inst["xrf1"] == (["ref1", "base1", "vss"], "rppd", {"w": "1u", "l": "6.65u", "b": "0"})
    assert inst["xcwb"][1] == "cparasitic"


def test_reader_fails_without_lna_core():
    with pytest.raises(SystemExit):
        layout.read_schematic(CASES / "no_core.spice")


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.read_schematic(tmp_path / "absent.spice")


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
def test_mirror_turns_boxes_about_the_row_axis():
    place = layout.Place(10.0, 5.0, mirror=True)
    assert place.box(0.0, 1.0, 2.0, 3.0) == (10.0, 2.0, 12.0, 4.0)
    assert place.point(1.0, 2.0) == (11.0, 3.0)
    assert layout.Place(10.0, 5.0).box(0.0, 1.0, 2.0, 3.0) == (10.0, 6.0, 12.0, 8.0)


def test_via_array_keeps_size_space_and_enclosure():
    cell = gdstk.Cell("vias")
    layout.Drawing(cell).cuts("M2", 0.0, 0.0, 2.0, 1.0)
    layer, size, space, margin = layout.VIA_BELOW["M2"]
    cuts = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == layer]
    assert len(cuts) == 8
    for (x0, y0), (x1, y1) in cuts:
        assert x1 - x0 == pytest.approx(size) and y1 - y0 == pytest.approx(size)
        assert x0 >= margin - 1e-9 and y0 >= margin - 1e-9
        assert x1 <= 2.0 - margin + 1e-9 and y1 <= 1.0 - margin + 1e-9
    lefts = sorted({round(box[0][0], 3) for box in cuts})
    assert min(b - a for a, b in zip(lefts, lefts[1:])) == pytest.approx(size + space)


def test_via_array_fails_where_no_cut_fits():
    with pytest.raises(SystemExit):
        layout.Drawing(gdstk.Cell("narrow")).cuts("M2", 0.0, 0.0, 0.3, 2.0)


# ---------------------------------------------------------------------------
# Built GDS
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not shutil.which("klayout"):
        pytest.fail("klayout is needed to generate the kit's PCells")
    out = tmp_path_factory.mktemp("gds") / "lna_core.gds"
    layout.build(out)
    return gdstk.read_gds(str(out))


def test_every_port_and_probe_is_labelled_on_its_metal(built):
    top = next(cell for cell in built.top_level() if cell.name == "lna_core")
    metals = set(layout.METAL_LAYER.values())
    found = {}
    for label in top.labels:
        if label.layer in metals and label.texttype == layout.TEXT:
            found.setdefault(label.text, []).append(label)
    assert sorted(set(PORTS + PROBES) - set(found)) == []
    flat = top.copy("flat").flatten()
    for name in PORTS + PROBES:
        label = found[name][0]
        shapes = [polygon for polygon in flat.polygons if polygon.layer == label.layer and polygon.datatype == 0]
        assert any(polygon.contain(label.origin) for polygon in shapes), f"{name} is on no drawn metal"


def test_every_schematic_device_is_placed(built):
    _, inst = layout.read_schematic()
    top = next(cell for cell in built.top_level() if cell.name == "lna_core")
    devices = [reference for reference in top.references]
    drawn = len(devices) - sum(1 for reference in devices if reference.cell.name.startswith("ptap1"))
    assert drawn == sum(1 for _, model, _ in inst.values() if model != "cparasitic")
