# ---------------------------------------------------------------------------
# lna_core.py  drawn core of the two-stage cascode LNA
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "lna_core.spice"
PCELL_SCRIPT = ROOT / "layout" / "pcell.py"
GRID = 0.005
# Stage-2 unit slot: the bottom plate of a 0.5 pF cmim, which the unit's
# transistor, emitter resistor and feed need. A smaller coupling cap sits
# centred at the top of the slot, where the base meets its bottom plate.
UNIT_SLOT = 19.46

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
METAL_LAYER = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
# via layer, cut size, cut space, enclosure by both metals
VIA_BELOW = {
    "M2":  (19,  0.19, 0.29, 0.10),
    "M3":  (29,  0.19, 0.29, 0.10),
    "M4":  (49,  0.19, 0.29, 0.10),
    "M5":  (66,  0.19, 0.29, 0.10),
    "TM1": (125, 0.42, 0.42, 0.45),
}
PIN, TEXT = 2, 25


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_schematic(path=SCHEMATIC):
    """Instances of lna_core by name: (nodes, model, {param: value})."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    instances, ports = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "lna_core":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0].lower()] = (plain[:-1], plain[-1], params)
    if not ports or not instances:
        raise SystemExit(f"lna_core: no subcircuit lna_core in {path}")
    return ports, instances


# ---------------------------------------------------------------------------
# Kit PCells, one klayout run each
# ---------------------------------------------------------------------------
class Kit:
    def __init__(self, folder, library):
        self.folder, self.library, self.cells = folder, library, {}
        folder.mkdir(parents=True, exist_ok=True)

    def cell(self, pcell, params):
        key = json.dumps([pcell, params], sort_keys=True)
        if key in self.cells:
            return self.cells[key]
        name = f"{pcell}_{hashlib.sha1(key.encode()).hexdigest()[:8]}"
        out = self.folder / f"{name}.gds"
        if not out.exists():
            request = {"pcell": pcell, "params": params, "cell": name, "out": str(out)}
            env = dict(os.environ, LNA_PCELL=json.dumps(request),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
            done = subprocess.run(["klayout", "-zz", "-r", str(PCELL_SCRIPT)], env=env,
                                  capture_output=True, text=True)
            if done.returncode or not out.exists():
                raise SystemExit(f"lna_core: PCell {pcell} {params} failed\n{done.stdout}{done.stderr}")
        cell = next(one for one in gdstk.read_gds(str(out)).cells if one.name == name)
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def boxes(cell, layer):
    return sorted((tuple(snap(v) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in cell.polygons
                   if p.layer == layer and p.datatype == 0), key=lambda box: (box[1], box[0]))


class Npn:
    def __init__(self, cell):
        self.cell = cell
        metal1 = boxes(cell, 8)
        self.emitter = boxes(cell, 10)[0]
        self.collector = next(box for box in metal1 if box[1] > 0.9)
        self.base = next(box for box in metal1 if box[3] < -0.9)
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.extent = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.width = self.extent[2] - self.extent[0]
        self.centre = (self.emitter[0] + self.emitter[2]) / 2


class Resistor:
    def __init__(self, cell):
        self.cell = cell
        self.low, self.high = boxes(cell, 8)[0], boxes(cell, 8)[-1]
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.extent = (snap(x0), snap(y0), snap(x1), snap(y1))


class Mim:
    def __init__(self, cell):
        self.cell = cell
        self.bottom = boxes(cell, 67)[0]
        self.top = boxes(cell, 126)[0]
        self.size = self.bottom[2] - self.bottom[0]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
class Place:
    """Local to global: shift, and a mirror about the local x axis."""

    def __init__(self, x=0.0, y=0.0, mirror=False):
        self.x, self.y, self.sign = x, y, -1 if mirror else 1

    def box(self, x0, y0, x1, y1):
        ya, yb = self.y + self.sign * y0, self.y + self.sign * y1
        return (self.x + x0, min(ya, yb), self.x + x1, max(ya, yb))

    def point(self, x, y):
        return (self.x + x, self.y + self.sign * y)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, metal, x0, y0, x1, y1, datatype=0):
        layer = METAL_LAYER.get(metal, metal)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def cuts(self, upper, x0, y0, x1, y1):
        layer, size, space, margin = VIA_BELOW[upper]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin - size) // pitch) + 1
        rows = int((y1 - y0 - 2 * margin - size) // pitch) + 1
        if columns < 1 or rows < 1:
            raise SystemExit(f"lna_core: no room for a via to {upper} in {x0, y0, x1, y1}")
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.cell.add(gdstk.rectangle((snap(x), snap(y)), (snap(x + size), snap(y + size)), layer=layer))

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals from low to high on one box, with the vias between."""
        chain = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in chain:
            self.rect(metal, x0, y0, x1, y1)
        for metal in chain[1:]:
            self.cuts(metal, x0, y0, x1, y1)

    def label(self, net, metal, x0, y0, x1, y1):
        """A port or probe name on metal, with its pin shape."""
        self.rect(metal, x0, y0, x1, y1, PIN)
        layer = METAL_LAYER[metal]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=TEXT))

    def put(self, device, place):
        self.cell.add(gdstk.Reference(device.cell, (snap(place.x), snap(place.y)), x_reflection=place.sign < 0))


# ---------------------------------------------------------------------------
# Rows of npn13G2
# ---------------------------------------------------------------------------
# Local rows have the emitters on y = 0, the collector above and the base
# below. Each terminal is brought out to Metal3: collector bus at +4.2..+6.0,
# base at -6.0..-4.2, emitter as a Metal2..Metal4 pad on the device.
BUS_IN, BUS_OUT = 4.2, 6.0
# stage-2 collector bus, Metal3 and Metal4 from +4.2
Q2C_WIDTH = 3.6


def npn_row(draw, npn, xs, y, mirror, collector_bus=True, base_bus=True, emitter_pad=True):
    place = Place(0.0, y, mirror)
    ends = (xs[0] + npn.extent[0], xs[-1] + npn.extent[2])
    for x in xs:
        draw.put(npn, Place(x, y, mirror))
        cx0, cy0, cx1, _ = npn.collector
        draw.rect("M1", *place.box(x + cx0, cy0, x + cx1, BUS_OUT))
        draw.stack("M1", "M3", *place.box(x + cx0, BUS_IN, x + cx1, BUS_OUT))
        bx0, _, bx1, by1 = npn.base
        if base_bus:
            draw.rect("M1", *place.box(x + bx0, -BUS_OUT, x + bx1, by1))
            draw.stack("M1", "M3", *place.box(x + bx0, -BUS_OUT, x + bx1, -BUS_IN))
        if emitter_pad:
            ex0, ey0, ex1, ey1 = npn.emitter
            draw.stack("M2", "M4", *place.box(x + ex0, ey0, x + ex1, ey1))
    if collector_bus:
        draw.rect("M3", *place.box(ends[0], BUS_IN, ends[1], BUS_OUT))
    if base_bus:
        draw.rect("M3", *place.box(ends[0], -BUS_OUT, ends[1], -BUS_IN))
    return place, ends


def spread(count, slots, first, pitch):
    """Centres of count equal groups of adjacent slots, the first slot centred on first."""
    if count < 1 or slots % count:
        raise SystemExit(f"lna_core: {count} devices can't share {slots} slots equally")
    group = slots // count
    return [snap(first + (index * group + (group - 1) / 2) * pitch) for index in range(count)]


def emitter_tree(draw, npn, xs, y, mirror):
    """Binary tree on Metal4 over a row of 2**k emitters, root returned."""
    place = Place(0.0, y, mirror)
    points = [x + npn.centre for x in xs]
    level, half = 0.0, 0.45
    while len(points) > 1:
        joined = []
        for left, right in zip(points[0::2], points[1::2]):
            draw.rect("M4", *place.box(left - half, level - half, right + half, level + half))
            middle = (left + right) / 2
            joined.append(middle)
        points = joined
        if len(points) > 1:
            rise = level + 2.2
            for x in points:
                draw.rect("M4", *place.box(x - half, level, x + half, rise + half))
            level = rise
    return place.point(points[0], level)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
def build(out):
    ports, inst = read_schematic()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("lna_core")
    draw = Drawing(top)
    kit = Kit(out.parent / "pcells", library)

    placed = set()

    def npn_of(name):
        nodes, model, params = inst[name]
        if model != "npn13G2":
            raise SystemExit(f"lna_core: {name} is {model}, not npn13G2")
        sizes = {key: value for key, value in params.items() if key in ("le", "we")}
        return Npn(kit.cell("npn13G2", {"Nx": int(params.get("Nx", 1)), **sizes}))

    def rppd_of(name, register=None):
        if register is not None:
            register.add(name)
        nodes, model, params = inst[name]
        return Resistor(kit.cell("rppd", {"w": params["w"], "l": params["l"], "b": int(params.get("b", 0))}))

    def mim_of(name, register=None):
        if register is not None:
            register.add(name)
        nodes, model, params = inst[name]
        if params["w"] != params["l"]:
            raise SystemExit(f"lna_core: {name} is not square, and the script places square MIMs only")
        return Mim(kit.cell("cmim", {"w": params["w"], "l": params["l"]}))

    def group(pattern):
        names = sorted(name for name in inst if re.fullmatch(pattern, name))
        if not names:
            raise SystemExit(f"lna_core: no instance matches {pattern}")
        models = {tuple(sorted(inst[name][2].items())) for name in names}
        if len(models) > 1:
            raise SystemExit(f"lna_core: {pattern} holds unequal devices")
        placed.update(names)
        return names

    # -----------------------------------------------------------------------
    # Stage 1 input: DC block, Cex and feed
    # -----------------------------------------------------------------------
    cin = mim_of("xcin", placed)
    draw.put(cin, Place(-cin.bottom[0], -cin.size / 2 - cin.bottom[1]))
    cin_box = (0.0, -cin.size / 2, cin.size, cin.size / 2)
    draw.label("b1", "TM1", 2.0, -3.0, 6.0, 3.0)

    cex = mim_of("xcex", placed)
    cex_x = cin_box[2] + 3.0
    draw.put(cex, Place(cex_x - cex.bottom[0], -cex.size / 2 - cex.bottom[1]))
    cex_box = (cex_x, -cex.size / 2, cex_x + cex.size, cex.size / 2)
    cex_mid = (cex_box[0] + cex_box[2]) / 2
    # Cex top plate up to a landing where it drops to the DC block's bottom plate
    top_plate_y = -cex.size / 2 + cex.top[3] - cex.bottom[1]
    draw.rect("TM1", cex_mid - 1.5, top_plate_y - 2.0, cex_mid + 1.5, cex_box[3] + 5.5)
    draw.stack("M5", "TM1", cex_mid - 1.5, cex_box[3] + 2.5, cex_mid + 1.5, cex_box[3] + 5.5)
    draw.rect("M5", cin_box[2] - 2.0, cex_box[3] + 2.5, cex_mid + 1.5, cex_box[3] + 5.5)

    # -----------------------------------------------------------------------
    # Stage 1 input array
    # -----------------------------------------------------------------------
    q1 = group(r"xq1_\d+")
    npn1 = npn_of(q1[0])
    rows = 4
    columns = len(q1) // rows
    if columns * rows != len(q1) or columns & (columns - 1):
        raise SystemExit(f"lna_core: {len(q1)} input devices do not fill {rows} rows of 2**k")
    pitch1, centre_gap = npn1.width + 1.45, 6.0
    array_x = cex_box[2] + 6.0
    xs1 = [array_x - npn1.extent[0] + i * pitch1 + (centre_gap if i >= columns // 2 else 0.0)
           for i in range(columns)]
    row_pitch = BUS_IN + BUS_OUT
    # base buses at 0 and +-2 row pitches, collector buses between
    row_y = [1.5 * row_pitch, 0.5 * row_pitch, -0.5 * row_pitch, -1.5 * row_pitch]
    row_mirror = [True, False, True, False]
    roots, array_ends = [], None
    for y, mirror in zip(row_y, row_mirror):
        _, array_ends = npn_row(draw, npn1, xs1, y, mirror)
        roots.append(emitter_tree(draw, npn1, xs1, y, mirror))
    x_mid = roots[0][0]
    # rows joined in pairs on Metal4, the pairs on Metal5 through the centre
    pair_y = []
    for upper, lower in ((roots[0], roots[1]), (roots[2], roots[3])):
        draw.rect("M4", x_mid - 0.45, min(upper[1], lower[1]) - 0.45, x_mid + 0.45, max(upper[1], lower[1]) + 0.45)
        middle = (upper[1] + lower[1]) / 2
        draw.stack("M4", "M5", x_mid - 0.45, middle - 0.45, x_mid + 0.45, middle + 0.45)
        pair_y.append(middle)
    draw.rect("M5", x_mid - 0.6, pair_y[1] - 0.45, x_mid + 0.6, pair_y[0] + 0.45)
    # e1 leaves the array centre to Cex's bottom plate
    draw.rect("M5", cex_box[2] - 0.5, -1.2, x_mid + 0.6, 1.2)
    draw.label("e1", "M5", cex_box[2] + 1.0, -1.0, cex_box[2] + 3.0, 1.0)

    # vertical straps in the centre gap: base on the left, collector on the right
    base_y = [row_y[0] + BUS_IN + 0.9, 0.0, row_y[3] - BUS_IN - 0.9]
    collector_y = [(row_y[0] + row_y[1]) / 2, (row_y[2] + row_y[3]) / 2]
    strap_base, strap_collector = x_mid - 2.6, x_mid + 1.6
    draw.rect("M2", strap_base, base_y[2] - 0.9, strap_base + 1.0, base_y[0] + 0.9)
    for y in base_y:
        draw.cuts("M3", strap_base, y - 0.9, strap_base + 1.0, y + 0.9)
    draw.rect("M2", strap_collector, collector_y[1] - 0.9, strap_collector + 1.0, collector_y[0] + 0.9)
    for y in collector_y:
        draw.cuts("M3", strap_collector, y - 0.9, strap_collector + 1.0, y + 0.9)

    # base1 trunk from the DC block's bottom plate into the centre base bus
    draw.stack("M3", "M5", cin_box[2] - 3.0, -0.9, cin_box[2] - 0.2, 0.9)
    draw.rect("M3", cin_box[2] - 3.0, -0.9, array_ends[0], 0.9)

    # feed resistor below Cex, top end on the trunk
    rf1 = rppd_of("xrf1", placed)
    rf1_x = cex_mid - 0.5 - rf1.high[0]
    rf1_y = cex_box[1] - 3.0 - rf1.high[3]
    draw.put(rf1, Place(rf1_x, rf1_y))
    hx0, hy0, hx1, hy1 = rf1.high
    draw.rect("M1", rf1_x + hx0, rf1_y + hy0, rf1_x + hx1, 0.9)
    draw.stack("M1", "M3", rf1_x + hx0, -0.9, rf1_x + hx1, 0.9)
    lx0, ly0, lx1, ly1 = rf1.low
    draw.rect("M1", rf1_x + lx0, rf1_y + ly0 - 2.0, rf1_x + lx1, rf1_y + ly1)
    draw.label("ref1", "M1", rf1_x + lx0, rf1_y + ly0 - 2.0, rf1_x + lx1, rf1_y + ly0 - 1.0)

    # -----------------------------------------------------------------------
    # Stage 1 cascode and steering cascode
    # -----------------------------------------------------------------------
    qc1 = group(r"xqc1_\d+")
    qs1 = group(r"xqs1_\d+")
    npnc1 = npn_of(qc1[0])
    npns1 = npn_of(qs1[0])
    if len(qc1) % 2 or len(qs1) % 4:
        raise SystemExit(f"lna_core: {len(qc1)} cascodes and {len(qs1)} steering devices do not fill 2 and 4 rows")
    q1c_x = array_ends[1] + 2.0
    half = len(qc1) // 2
    pitch_c1 = npnc1.width + 1.5
    pitch_s1 = npns1.width + 1.5
    xc1 = [q1c_x + 4.0 - npnc1.extent[0] + i * pitch_c1 for i in range(half)]
    xs1 = [q1c_x + 4.0 - npns1.extent[0] + i * pitch_s1 for i in range(len(qs1) // 4)]
    cascode_y = [0.5 * row_pitch, -0.5 * row_pitch]
    steer_y = 2 * (0.5 * row_pitch + BUS_OUT) + 1.0
    steer_rows = [steer_y + 0.5 * row_pitch, steer_y - 0.5 * row_pitch,
                  -steer_y + 0.5 * row_pitch, -steer_y - 0.5 * row_pitch]
    steer_mirror = [True, False, True, False]

    # q1c strap from the array's collector buses to every emitter row
    q1c_reach = steer_rows[0] + 0.45
    draw.rect("M3", array_ends[1], collector_y[0] - 0.9, q1c_x + 1.0, collector_y[0] + 0.9)
    draw.rect("M3", array_ends[1], collector_y[1] - 0.9, q1c_x + 1.0, collector_y[1] + 0.9)
    for y in collector_y:
        draw.cuts("M4", q1c_x, y - 0.9, q1c_x + 1.0, y + 0.9)
    draw.rect("M4", q1c_x, -q1c_reach, q1c_x + 2.0, q1c_reach)
    draw.label("q1c", "M4", q1c_x, -1.0, q1c_x + 1.0, 1.0)

    # main cascode
    cascode_ends = None
    for y, mirror in zip(cascode_y, (True, False)):
        _, cascode_ends = npn_row(draw, npnc1, xc1, y, mirror)
        draw.rect("M4", q1c_x, y - 0.45, cascode_ends[1] - 3.0, y + 0.45)
    # cb1 buses at the outer edges, joined on Metal2 at the right end
    cb1_y = [cascode_y[0] + BUS_IN + 0.9, cascode_y[1] - BUS_IN - 0.9]
    cb1_x = cascode_ends[1] + 1.0
    for y in cb1_y:
        draw.rect("M3", cascode_ends[1] - 1.0, y - 0.9, cb1_x + 1.0, y + 0.9)
        draw.cuts("M3", cb1_x, y - 0.9, cb1_x + 1.0, y + 0.9)
    draw.rect("M2", cb1_x, cb1_y[1] - 0.9, cb1_x + 1.0, cb1_y[0] + 0.9)

    # steering cascode, a pair of rows above the main pair and one below
    steer_ends = None
    for y, mirror in zip(steer_rows, steer_mirror):
        _, steer_ends = npn_row(draw, npns1, xs1, y, mirror)
        draw.rect("M4", q1c_x, y - 0.45, steer_ends[1] - 3.0, y + 0.45)
    # cbs buses joined on Metal2 between the q1c strap and the rows
    cbs_y = [y + (BUS_IN + 0.9 if mirror else -BUS_IN - 0.9) for y, mirror in zip(steer_rows, steer_mirror)]
    cbs_x = q1c_x + 2.5
    cbs_riser = (q1c_x + 2.0, cbs_y[0] + 1.4, q1c_x + 4.0, cbs_y[0] + 3.4)
    for y in cbs_y:
        draw.rect("M3", cbs_x, y - 0.9, steer_ends[0] + 1.0, y + 0.9)
        draw.cuts("M3", cbs_x, y - 0.9, cbs_x + 1.0, y + 0.9)
    draw.rect("M2", cbs_x, min(cbs_y) - 0.9, cbs_x + 1.0, cbs_riser[3])
    draw.stack("M2", "TM1", *cbs_riser)
    # steering collectors to a Topmetal1 riser at the right end, clear of
    # the cb1 riser and its cap when the rows end level
    vcc_x = max(steer_ends[1] + 1.0, cascode_ends[1] + 4.0)
    for y in (steer_y, -steer_y):
        draw.rect("M3", steer_ends[1] - 1.0, y - 0.9, vcc_x + 3.0, y + 0.9)
        draw.stack("M3", "TM1", vcc_x, y - 0.9, vcc_x + 3.0, y + 0.9)
    draw.rect("TM1", vcc_x, -steer_y - 0.9, vcc_x + 3.0, steer_y + 0.9)

    c1_left = cascode_ends[0]

    # -----------------------------------------------------------------------
    # Stage 2 units
    # -----------------------------------------------------------------------
    # Order along the row: every leg straddles the centre, with the base
    # unit and leg 1 next to it.
    order = [4, 2, 1, 5, 6, 0, 3, 7]
    units = group(r"xq2_\d+")
    if sorted(int(name.split("_")[1]) for name in units) != sorted(order):
        raise SystemExit(f"lna_core: stage-2 units {units} differ from the placement order {order}")
    for pattern in (r"xcc2_\d+", r"xrf2_\d+", r"xre2_\d+"):
        if len(group(pattern)) != len(units):
            raise SystemExit(f"lna_core: {pattern} does not hold one device per unit")
    npn2 = npn_of(units[0])
    couple = mim_of("xcc2_0")
    feed = rppd_of("xrf2_0")
    emitter_r = rppd_of("xre2_0")
    ref_of = {}
    for n in order:
        nodes = inst[f"xrf2_{n}"][0]
        ref_of[n] = next(node for node in nodes if node != f"base2_{n}" and node != "vss")
    refs = []
    for name in ("refs", "refl1", "refl2", "refl4"):
        if name in ref_of.values():
            refs.append(name)

    slot_width = max(couple.size, UNIT_SLOT)
    unit_pitch = slot_width + 4.6
    x2 = vcc_x + 10.0
    cap_bottom = 3.0
    cap_top = cap_bottom + slot_width
    couple_bottom = cap_top - couple.size
    y_b = cap_top + 11.5
    vss_bus = (y_b - 8.6, y_b - 4.0)
    ref_y = {name: -3.4 - 1.5 * index for index, name in enumerate(refs)}
    xs2 = []
    for slot, n in enumerate(order):
        u0 = x2 + slot * unit_pitch
        c0 = u0 + (slot_width - couple.size) / 2
        middle = u0 + slot_width / 2
        draw.put(couple, Place(c0 - couple.bottom[0], couple_bottom - couple.bottom[1]))
        plate = (c0 + couple.top[0] - couple.bottom[0], couple_bottom + couple.top[1] - couple.bottom[1])
        draw.rect("TM1", middle - 3.0, -1.5, middle + 3.0, plate[1] + 2.0)

        x = middle - npn2.centre
        xs2.append(x)
        bx0, _, bx1, by1 = npn2.base
        draw.rect("M1", x + bx0, cap_top + 1.8, x + bx1, y_b + by1)
        draw.rect("M5", x + bx0, cap_top - 0.3, x + bx1, cap_top + 1.8)
        draw.stack("M1", "M5", x + bx0, cap_top, x + bx1, cap_top + 1.8)

        # emitter resistor beside the device, emitter on Metal2
        rx = x + npn2.extent[2] + 1.2 - emitter_r.extent[0]
        hx0, hy0, hx1, hy1 = emitter_r.high
        ry = y_b - (hy0 + hy1) / 2
        draw.put(emitter_r, Place(rx, ry))
        draw.rect("M1", rx + hx0, ry + hy0, rx + hx1, ry + hy1 + 0.5)
        draw.cuts("M2", rx + hx0, ry + hy0, rx + hx1, ry + hy1 + 0.5)
        ex0, ey0, ex1, ey1 = npn2.emitter
        draw.rect("M2", x + ex1 - 0.5, ry + hy0, rx + hx1, ry + hy1 + 0.5)
        draw.label(f"emit2_{n}", "M2", x + ex1 + 0.2, ry + hy0, x + ex1 + 1.0, ry + hy1 + 0.5)
        lx0, ly0, lx1, ly1 = emitter_r.low
        draw.rect("M1", rx + lx0, vss_bus[0], rx + lx1, ry + ly1)
        draw.stack("M1", "M3", rx + lx0, vss_bus[0], rx + lx1, vss_bus[1])
        tap = Resistor(kit.cell("ptap1", {"w": f"{snap(lx1 - lx0)}u", "l": "1.2u"}))
        draw.put(tap, Place(rx + lx0, vss_bus[0] + 0.2))

        # feed resistor in the gap to the next unit
        fx = u0 + slot_width + 2.3 - feed.extent[0] - 0.5
        hx0, hy0, hx1, hy1 = feed.high
        fy = cap_top + 0.9 - (hy0 + hy1) / 2
        draw.put(feed, Place(fx, fy))
        draw.rect("M1", x + bx1 - 0.5, cap_top + 0.6, fx + hx1, cap_top + 1.2)
        lx0, ly0, lx1, ly1 = feed.low
        ref = ref_of[n]
        draw.rect("M1", fx + lx0, ref_y[ref] - 0.4, fx + lx1, fy + ly1)
        draw.cuts("M2", fx + lx0, ref_y[ref] - 0.4, fx + lx1, ref_y[ref] + 0.4)

    row2_end = x2 + len(order) * unit_pitch

    # optional shunt cap from each stage-2 base to vss, below the ref buses
    shunts = {}
    for name, (nodes, model, _) in inst.items():
        bases = [node for node in nodes if re.fullmatch(r"base2_\d+", node)]
        if model == "cap_cmim" and len(nodes) == 2 and bases and "vss" in nodes:
            shunts[int(bases[0].split("_")[1])] = name
    shunt_bottom = None
    if shunts:
        if sorted(shunts) != sorted(order):
            raise SystemExit(f"lna_core: base shunt caps {sorted(shunts.values())} do not cover every unit")
        if len({tuple(sorted(inst[name][2].items())) for name in shunts.values()}) > 1:
            raise SystemExit("lna_core: the base shunt caps are unequal")
        placed.update(shunts.values())
        shunt = mim_of(shunts[order[0]])
        if shunt.size > unit_pitch - 3.0:
            raise SystemExit(f"lna_core: a base shunt cap of {shunt.size} um does not fit the unit pitch")
        shunt_top = min(ref_y.values()) - 0.4 - 4.5
        shunt_bottom = shunt_top - shunt.size
        for slot, n in enumerate(order):
            u0 = x2 + slot * unit_pitch + (slot_width - couple.size) / 2
            draw.put(shunt, Place(u0 - shunt.bottom[0], shunt_bottom - shunt.bottom[1]))
            plate_y = shunt_bottom + shunt.top[3] - shunt.bottom[1]
            if inst[shunts[n]][0][0] == "vss":
                # base on the bottom plate: one Metal5 strap, top plates to the vss strip
                draw.rect("M5", u0 + 0.3, shunt_top - 0.3, u0 + 2.3, couple_bottom + 0.3)
                draw.rect("TM1", u0 + shunt.size / 2 - 1.0, shunt_bottom - 4.0, u0 + shunt.size / 2 + 1.0, plate_y - 1.0)
            else:
                # base on the top plate: Metal5 strap down to a drop onto the top plate
                draw.rect("M5", u0 + 0.3, shunt_top + 1.0, u0 + 2.3, couple_bottom + 0.3)
                draw.stack("M5", "TM1", u0 + 0.3, shunt_top + 1.0, u0 + 2.3, shunt_top + 3.0)
                draw.rect("TM1", u0 + 0.3, plate_y - 2.0, u0 + 2.3, shunt_top + 3.0)
                draw.rect("M5", u0 + shunt.size / 2 - 1.0, shunt_bottom - 4.0, u0 + shunt.size / 2 + 1.0, shunt_bottom + 0.3)
    for name, y in ref_y.items():
        draw.rect("M2", x2, y - 0.4, row2_end, y + 0.4)
        draw.label(name, "M2", row2_end - 2.0, y - 0.4, row2_end, y + 0.4)
    # Extraction gives no wire resistance, so the collector and ground buses
    # are sized by hand for the 4 mA of mode 4 and the cascodes are spread.
    _, row2_ends = npn_row(draw, npn2, xs2, y_b, False, base_bus=False, emitter_pad=False)
    q2c_bus = (y_b + BUS_IN, y_b + BUS_IN + Q2C_WIDTH)
    draw.stack("M3", "M4", row2_ends[0], q2c_bus[0], row2_ends[1], q2c_bus[1])
    draw.label("q2c", "M3", row2_ends[0], y_b + BUS_IN, row2_ends[0] + 2.0, y_b + BUS_OUT)
    draw.stack("M3", "TM1", x2 - 4.0, vss_bus[0], row2_end + 4.0, vss_bus[1])
    draw.label("vss", "M3", x2 - 4.0, vss_bus[0], x2 - 2.0, vss_bus[1])

    # c1: cascode bus up to the Topmetal1 bus under the coupling caps
    draw.rect("M3", c1_left, -0.9, x2 - 2.0, 0.9)
    draw.stack("M3", "TM1", x2 - 5.0, -1.5, x2 - 2.0, 1.5)
    draw.rect("TM1", x2 - 5.0, -1.5, row2_end - 4.0, 1.5)
    draw.label("c1", "M3", c1_left + 30.0, -0.9, c1_left + 32.0, 0.9)

    # -----------------------------------------------------------------------
    # Stage 2 cascode
    # -----------------------------------------------------------------------
    qc2 = group(r"xqc2_\d+")
    npnc2 = npn_of(qc2[0])
    y_a = q2c_bus[1] + 1.0 + BUS_OUT
    centres = spread(len(qc2), len(order), x2 + slot_width / 2, unit_pitch)
    xc2 = [centre - npnc2.centre for centre in centres]
    if min(b - a for a, b in zip(xc2, xc2[1:])) < npnc2.width + 1.5:
        raise SystemExit("lna_core: the stage-2 cascodes do not fit over their unit slots")
    _, cascode2_ends = npn_row(draw, npnc2, xc2, y_a, False)
    ex0, _, ex1, _ = npnc2.emitter
    for x in xc2:
        draw.rect("M4", x + ex0, q2c_bus[0], x + ex1, y_a)
    c2_bus = (y_a + BUS_IN, y_a + BUS_OUT)
    cb2_bus = (y_a - BUS_OUT, y_a - BUS_IN)
    draw.label("c2", "M3", cascode2_ends[0], c2_bus[0], cascode2_ends[0] + 2.0, c2_bus[1])

    # -----------------------------------------------------------------------
    # Bypass caps, stoppers and output match
    # -----------------------------------------------------------------------
    def resistor_up(resistor, x_mid, y_from):
        """A resistor above a Topmetal1 plate, its far end up to Topmetal1: top of that end."""
        lx0, ly0, lx1, ly1 = resistor.low
        x = x_mid - (lx0 + lx1) / 2
        low_stack = (x + lx0, y_from, x + lx1, y_from + 2.0)
        draw.stack("M1", "TM1", *low_stack)
        y = y_from + 3.0 - ly0
        draw.put(resistor, Place(x, y))
        draw.rect("M1", x + lx0, y_from, x + lx1, y + ly1)
        hx0, hy0, hx1, hy1 = resistor.high
        draw.rect("M1", x + hx0, y + hy0, x + hx1, y + hy1 + 3.0)
        draw.stack("M1", "TM1", x + hx0, y + hy1 + 1.0, x + hx1, y + hy1 + 3.0)
        return (x + hx0, y + hy1 + 3.0, x + hx1)

    rail_ends = [(vcc_x, steer_y + 2.9, vcc_x + 3.0)]

    # cb1 and cbs: caps side by side above the stage-1 cascode
    cb1 = mim_of("xcb1", placed)
    cbs = mim_of("xcbs", placed)
    caps1_bottom = cbs_riser[3] + 1.5
    cb1_right = cascode_ends[1] + 2.0
    cb1_box = (cb1_right - cb1.size, caps1_bottom, cb1_right, caps1_bottom + cb1.size)
    # cbs beside cb1, or over the cbs and tie risers once the rows outrun the caps
    cbs_left = min(cb1_box[0] - 3.0 - cbs.size, array_ends[1] - 10.0)
    cbs_box = (cbs_left, caps1_bottom, cbs_left + cbs.size, caps1_bottom + cbs.size)
    if cbs_box[2] < cbs_riser[2] + 0.6:
        raise SystemExit("lna_core: the cbs riser misses its cap")
    draw.put(cb1, Place(cb1_box[0] - cb1.bottom[0], caps1_bottom - cb1.bottom[1]))
    draw.put(cbs, Place(cbs_box[0] - cbs.bottom[0], caps1_bottom - cbs.bottom[1]))
    draw.stack("M3", "TM1", cascode_ends[1] - 3.0, cb1_y[0] - 0.9, cascode_ends[1], cb1_y[0] + 0.9)
    draw.rect("TM1", cascode_ends[1] - 3.0, cb1_y[0] - 0.9, cascode_ends[1], caps1_bottom + 3.0)
    draw.rect("TM1", cbs_riser[0], cbs_riser[1], cbs_riser[2], caps1_bottom + 3.0)
    caps1_mid = caps1_bottom + cb1.size / 2
    draw.rect("M5", cbs_box[2] - 1.0, caps1_mid - 2.0, cb1_box[0] + 1.0, caps1_mid + 2.0)
    rs1 = rppd_of("xrs1", placed)
    rs1_mid = (cb1_box[0] + cb1_box[2]) / 2
    draw.rect("TM1", rs1_mid - 2.0, cb1_box[3] - 3.0, rs1_mid + 2.0, cb1_box[3] + 3.5)
    rail_ends.append(resistor_up(rs1, rs1_mid, cb1_box[3] + 1.5))
    rss = rppd_of("xrss", placed)
    rss_mid = (cbs_box[0] + cbs_box[2]) / 2
    draw.rect("TM1", rss_mid - 2.0, cbs_box[3] - 3.0, rss_mid + 2.0, cbs_box[3] + 3.5)
    sbias_end = resistor_up(rss, rss_mid, cbs_box[3] + 1.5)

    # stage-2 ground over to cb1's plate
    drop_x = (cb1_box[2] - 4.0, cb1_box[2] - 1.0)
    draw.rect("M5", drop_x[0], vss_bus[0], x2 - 1.0, vss_bus[1])
    draw.rect("M5", drop_x[0], vss_bus[0], drop_x[1], caps1_bottom + 1.0)

    # substrate ties above and below the input array, fed from cbs's plate
    tie_in = row_y[0] + BUS_OUT + 2.0
    tie_x = (array_ends[0] - 4.0, array_ends[1])
    tap = Resistor(kit.cell("ptap1", {"w": f"{snap(tie_x[1] - tie_x[0] - 1.0)}u", "l": "1u"}))
    for sign in (1, -1):
        y0, y1 = sorted((sign * tie_in, sign * (tie_in + 1.4)))
        draw.put(tap, Place(tie_x[0] + 0.5, y0 + 0.2))
        draw.stack("M1", "M5", tie_x[0], y0, tie_x[1], y1)
    draw.rect("M4", tie_x[0], -tie_in - 1.4, tie_x[0] + 2.0, tie_in + 1.4)
    if cbs_box[0] > tie_x[1] - 8.0:
        raise SystemExit("lna_core: the tie riser misses cbs")
    draw.rect("M5", tie_x[1] - 8.0, tie_in, tie_x[1] - 2.0, caps1_bottom + 1.0)

    # output series cap above the stage-2 cascode, shunt above it
    cout = mim_of("xcout", placed)
    cout_mid = (cascode2_ends[0] + cascode2_ends[1]) / 2
    cout_box = (cout_mid - cout.size / 2, c2_bus[1] + 3.0, cout_mid + cout.size / 2, c2_bus[1] + 3.0 + cout.size)
    draw.put(cout, Place(cout_box[0] - cout.bottom[0], cout_box[1] - cout.bottom[1]))
    draw.stack("M3", "TM1", cout_mid - 2.0, c2_bus[0], cout_mid + 2.0, c2_bus[1])
    draw.rect("TM1", cout_mid - 2.0, c2_bus[0], cout_mid + 2.0, cout_box[1] + 3.0)
    draw.label("out", "M5", cout_box[0], cout_box[1], cout_box[0] + 0.6, cout_box[1] + 3.0)
    rsh = rppd_of("xrsh", placed)
    draw.rect("TM1", cout_mid - 2.0, cout_box[3] - 3.0, cout_mid + 2.0, cout_box[3] + 3.5)
    rail_ends.append(resistor_up(rsh, cout_mid, cout_box[3] + 1.5))

    # supply bypass on the right
    vss_strap = (row2_end + 1.0, row2_end + 4.0)
    cdec = mim_of("xcdec", placed)
    cdec_box = (vss_strap[1] + 4.0, vss_bus[1] - cdec.size + 8.0, vss_strap[1] + 4.0 + cdec.size, vss_bus[1] + 8.0)
    draw.put(cdec, Place(cdec_box[0] - cdec.bottom[0], cdec_box[1] - cdec.bottom[1]))
    draw.rect("M5", vss_strap[0], vss_bus[0], cdec_box[0] + 1.0, vss_bus[1])
    if shunt_bottom is not None:
        strip = (shunt_bottom - 4.0, shunt_bottom - 2.0)
        vss_layer = "M5" if inst[shunts[order[0]]][0][0] != "vss" else "TM1"
        draw.rect(vss_layer, x2, strip[0], cdec_box[0] + 2.0, strip[1])
        if vss_layer == "M5":
            draw.rect("M5", cdec_box[0], strip[0], cdec_box[0] + 2.0, cdec_box[1] + 1.0)
        else:
            draw.stack("M5", "TM1", cdec_box[0], strip[0], cdec_box[0] + 2.0, strip[1])
            draw.rect("M5", cdec_box[0], strip[0], cdec_box[0] + 2.0, cdec_box[1] + 1.0)

    # cb2: cap above the supply bypass, its plate joined to the bypass's
    cb2 = mim_of("xcb2", placed)
    cb2_box = (cdec_box[0], cdec_box[3] + 3.0, cdec_box[0] + cb2.size, cdec_box[3] + 3.0 + cb2.size)
    if not cb2_box[1] + 1.0 < cb2_bus[0] < cb2_box[3] - 3.0:
        raise SystemExit("lna_core: the cb2 bus misses its cap")
    draw.put(cb2, Place(cb2_box[0] - cb2.bottom[0], cb2_box[1] - cb2.bottom[1]))
    draw.rect("M5", cb2_box[0] + 1.0, cdec_box[3] - 1.0, cb2_box[0] + 5.0, cb2_box[1] + 1.0)
    draw.rect("M3", cascode2_ends[1] - 1.0, cb2_bus[0], cascode2_ends[1] + 3.0, cb2_bus[1])
    draw.stack("M3", "TM1", cascode2_ends[1], cb2_bus[0], cascode2_ends[1] + 3.0, cb2_bus[1])
    draw.rect("TM1", cascode2_ends[1], cb2_bus[0], cb2_box[0] + 3.0, cb2_bus[1])
    rs2 = rppd_of("xrs2", placed)
    rs2_mid = (cb2_box[0] + cb2_box[2]) / 2
    draw.rect("TM1", rs2_mid - 2.0, cb2_box[3] - 3.0, rs2_mid + 2.0, cb2_box[3] + 3.5)
    rail_ends.append(resistor_up(rs2, rs2_mid, cb2_box[3] + 1.5))

    # vcc rail along the top, sbias beside it
    rail_y = max(end[1] for end in rail_ends) + 2.0
    cdec_drop = (cdec_box[2] - 8.0, cdec_box[2] - 2.0)
    if cdec_drop[0] < cb2_box[2] + 3.0:
        raise SystemExit("lna_core: the supply bypass has no room beside cb2")
    draw.rect("TM1", cdec_drop[0], cdec_box[3] - 3.0, cdec_drop[1], rail_y + 4.0)
    rail_ends.append((cdec_drop[0], cdec_box[3], cdec_drop[1]))
    for x0, y0, x1 in rail_ends:
        draw.rect("TM1", x0, y0 - 2.0, x1, rail_y + 4.0)
    rail_x = (min(end[0] for end in rail_ends), max(end[2] for end in rail_ends))
    if sbias_end[2] + 3.0 > rail_x[0]:
        raise SystemExit("lna_core: the sbias riser runs into the vcc rail")
    draw.rect("TM1", rail_x[0], rail_y, rail_x[1], rail_y + 4.0)
    draw.label("vcc", "TM1", cdec_drop[0], rail_y, cdec_drop[1], rail_y + 4.0)
    draw.rect("TM1", sbias_end[0], sbias_end[1] - 2.0, sbias_end[2], rail_y + 4.0)
    draw.label("sbias", "TM1", sbias_end[0], rail_y, sbias_end[2], rail_y + 4.0)

    # -----------------------------------------------------------------------
    # Finish
    # -----------------------------------------------------------------------
    missing = sorted(name for name, (_, model, _) in inst.items() if model != "cparasitic" and name not in placed)
    if missing:
        raise SystemExit(f"lna_core: the schematic holds devices that no group places: {missing}")
    labelled = {label.text for label in top.labels}
    if set(ports) - labelled:
        raise SystemExit(f"lna_core: ports without a label: {sorted(set(ports) - labelled)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return top


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "lna_core.gds"
    top = build(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lna_core: {out} {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
