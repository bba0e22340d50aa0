# ---------------------------------------------------------------------------
# test_layout.py  drawn core script: reader, vias and the built GDS
# ---------------------------------------------------------------------------
import importlib.util
import re
import shutil
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout"

spec = importlib.util.spec_from_file_location("lna_core_layout", ROOT / "layout/lna_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

PORTS = ["b1", "e1", "c1", "c2", "out", "vcc", "vss", "ref1", "refs", "refl1", "refl2", "refl4", "sbias"]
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


def test_spread_centres_each_group_of_slots():
    assert layout.spread(4, 8, 10.0, 20.0) == [20.0, 60.0, 100.0, 140.0]
    assert layout.spread(2, 8, 0.0, 1.0) == [1.5, 5.5]
    assert layout.spread(8, 8, 5.0, 2.0)[::7] == [5.0, 19.0]


def test_spread_fails_on_unequal_groups():
    with pytest.raises(SystemExit):
        layout.spread(3, 8, 0.0, 1.0)
    with pytest.raises(SystemExit):
        layout.spread(0, 8, 0.0, 1.0)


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


def device_groups(top):
    """npn13G2 references by instance pattern, matched on how many each schematic group holds."""
    _, inst = layout.read_schematic()
    npns = [reference for reference in top.references if reference.cell.name.startswith("npn13G2")]
    by_cell = Counter(reference.cell.name for reference in npns)

    def of(*patterns):
        count = sum(1 for name in inst for pattern in patterns if re.fullmatch(pattern, name))
        cells = [name for name, found in by_cell.items() if found == count]
        assert len(cells) == 1, f"no single npn13G2 cell placed {count} times for {patterns}"
        return [reference for reference in npns if reference.cell.name == cells[0]]

    return of


def test_stage1_devices_mirror_about_the_feed_axis(built):
    top = next(cell for cell in built.top_level() if cell.name == "lna_core")
    of = device_groups(top)
    for group in (of(r"xq1_\d+"), of(r"xqc1_\d+", r"xqs1_\d+")):
        placed = sorted((round(ref.origin[0], 3), round(ref.origin[1], 3), ref.x_reflection) for ref in group)
        mirrored = sorted((round(ref.origin[0], 3), round(-ref.origin[1], 3), not ref.x_reflection) for ref in group)
        assert placed == mirrored


def test_every_stage2_unit_sits_under_a_cascode(built):
    top = next(cell for cell in built.top_level() if cell.name == "lna_core")
    of = device_groups(top)
    units, cascodes = of(r"xq2_\d+"), of(r"xqc2_\d+")
    unit_x = sorted(ref.origin[0] + layout.Npn(ref.cell).centre for ref in units)
    cascode_x = [ref.origin[0] + layout.Npn(ref.cell).centre for ref in cascodes]
    pitch = min(b - a for a, b in zip(unit_x, unit_x[1:]))
    worst = max(min(abs(x - centre) for centre in cascode_x) for x in unit_x)
    assert worst <= 0.51 * pitch


def test_sbias_pin_reaches_the_core_edge(built):
    top = next(cell for cell in built.top_level() if cell.name == "lna_core")
    label = next(label for label in top.labels if label.text == "sbias")
    pins = [polygon for polygon in top.polygons
            if polygon.layer == label.layer and polygon.datatype == layout.PIN and polygon.contain(label.origin)]
    assert pins
    (x0, y0), (x1, y1) = top.bounding_box()
    (px0, py0), (px1, py1) = pins[0].bounding_box()
    assert any(abs(a - b) < 1e-6 for a, b in ((px0, x0), (py0, y0), (px1, x1), (py1, y1)))
