"""The drawn core of jacmix-wideif: build/layout/core.gds, from IHP's PCells (library SG13_dev).

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

Sizes (w, l, ng) are read from ip/core.spice and the blocks that it instantiates, every time.
Placement: ROWS stacks rows of device units from the bottom up. A device named n times in the rows
is split into n parallel units (its fingers shared out), a resistor item ("name", k) into k series
segments; units right of the vertical axis are mirrored. "dummy" is a shorted device of its
neighbour's size, "tap" a substrate or well tie.
Wiring: WIRES lists for each net the channels that hold a Metal4 trunk of it, and the side whose
Metal3 spine joins those trunks. Each terminal drops one straight stub to its net's trunk in the
channel above its row (Metal3) or below it (Metal5), as its row's directions say.

A resized device needs nothing here. A device added or removed needs its name in ROWS, and a net
that is new to a channel needs that channel in WIRES: the script stops and says which, as it does
for every device, net or channel that the lists and the netlist disagree on.
"""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent if "__file__" in globals() else Path.cwd()
OUT = ROOT / "build" / "layout" / "core.gds"
TOP = "core"

L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
     "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
     "tm1": (126, 0), "nwell": (31, 0), "polyres": (128, 0)}
LABEL = {"m4": (50, 25)}


def parts(*items):
    return [item for one in items for item in (one if isinstance(one, list) else [one])]


def alternate(a, b, n):
    """a b a b ... n of each, which the vertical axis maps onto itself with a and b exchanged."""
    return [a, b] * n


# Bottom to top. A channel holds the trunks of the nets that WIRES lists in it.
# A row: its items, left to right, and where each terminal's stub goes (d, g, s; a, b of resistors;
# t, b of capacitors; rail of taps and dummies; a device's name for all of its own): up, down or both.
# The quad's two rows face each other across the channel of its gates, shielded by VSS, and take
# their sources and drains to the channels outside them, where the gm pair's drains come up; the gm
# pair's gates lie on the channel of the input capacitors.
ROWS = [
    ("row", "rf", ["gm.xccp", ("gm.xrbp", 2), ("gm.xrbn", 2), "gm.xccn"], dict(t="up", b="up", a="up")),
    ("channel", "x"),
    ("row", "gm", parts("tap", "dummy", alternate("gm.xm1", "gm.xm2", 5)[:5], "tap", "gm.xmb", "tap",
                        alternate("gm.xm1", "gm.xm2", 5)[5:], "dummy", "tap"),
     dict(d="up", g="down", s="down", rail="up", **{"gm.xmb": "down"})),
    ("channel", "a"),
    ("row", "quad1", ["tap", "dummy", "quad.xm1", "quad.xm2", "quad.xm3", "quad.xm4", "dummy", "tap"],
     dict(d="down", g="up", s="down", rail="up")),
    ("channel", "m"),
    ("row", "quad2", ["tap", "dummy", "quad.xm4", "quad.xm3", "quad.xm2", "quad.xm1", "dummy", "tap"],
     dict(d="up", g="down", s="up", rail="down")),
    ("channel", "b"),
    ("row", "res", [("afload.xrfp", 4), "afload.xrdp", "afload.xrsp", ("afload.xrfr", 2), "afload.xrsn",
                    "afload.xrdn", ("afload.xrfn", 4)], dict(a="up", b="up")),
    ("channel", "e"),
    ("row", "pload", parts("tap", "dummy", alternate("afload.xmlp", "afload.xmln", 3)[:3], "tap",
                           alternate("afload.xmlp", "afload.xmln", 3)[3:], "dummy", "tap"),
     dict(d="down", g="up", s="up", rail="up")),
    ("channel", "p"),
    ("row", "pfb", parts("tap", "dummy", alternate("afload.xmfp", "afload.xmfn", 5)[:5], "tap",
                         alternate("afload.xmfp", "afload.xmfn", 5)[5:], "dummy", "tap"),
     dict(d="down", g="down", s="up", rail="down")),
    ("channel", "q"),
    ("row", "ptail", ["tap", "afload.xmft", "tap", "afload.xmft", "tap"], dict(d="down", g="down", s="down", rail="down")),
    ("channel", "g"),
    ("row", "caps_n", ["afload.xcnp", "gm.xcb", "afload.xcnn"], dict(t="up", b="up")),
    ("channel", "h"),
    ("row", "pmisc", ["tap", "afload.xmsd", "afload.xmsm", "afload.xmip", "afload.xmtp", "afload.xmto", "tap",
                      "afload.xmsp", "afload.xmrp", "afload.xmtb", "afload.xmdv", "tap"],
     dict(d="up", g="up", s="up", rail="up")),
    ("channel", "f"),
    ("row", "nload", ["tap", "dummy", "afload.xmws", "afload.xmcs", "afload.xmcb", "afload.xmes", "afload.xmin",
                      "afload.xmtn", "tap", "afload.xmsn", "afload.xmso", "afload.xmer", "afload.xmrs", "afload.xmcs",
                      "afload.xmws", "dummy", "tap"],
     dict(d="down", g="down", s="down", rail="down")),
    ("channel", "k"),
    ("row", "caps_fb", ["afload.xcfp", "afload.xcfb", "afload.xcfn"], dict(t="up", b="up")),
    ("channel", "i"),
]

# net: (side of its spine, channels that hold its trunk). Within a channel the trunks lie in this
# order, but twins (names that differ only in a last P or N) lie mirrored about the others, and
# twins on opposite sides get mirrored spines.
WIRES = {
    "VSS": ("L", "x a m f h i"),
    "VDD": ("R", "e p q f"),
    "RFP": (None, "x"),
    "RFN": (None, "x"),
    "GATEP": (None, "x"),
    "GATEN": (None, "x"),
    "IBGM": ("L", "x h"),
    "GMP": ("L", "a b"),
    "GMN": ("R", "a b"),
    "LOQP": (None, "m"),
    "LOQN": (None, "m"),
    "OUTP": ("L", "a b e"),
    "OUTN": ("R", "a b e"),
    "GP": ("L", "e p h"),
    "GN": ("R", "e p h"),
    "FGP": ("L", "e p i"),
    "FGN": ("R", "e p i"),
    "FTAIL": (None, "q"),
    "TGATE": ("R", "q f"),
    "VCM": ("R", "e f"),
    "SENSE": ("R", "e f"),
    "FSRC": ("R", "e f"),
    "FBIAS": ("L", "e f i"),
    "IBCM": (None, "f"),
    "SGATE": (None, "f"),
    "DSENSE": (None, "f"),
    "VREF": (None, "f"),
    "WIDE": (None, "f"),
    "WIDEB": (None, "f"),
    "IBFB": (None, "f"),
    "IFP": ("L", "h i"),
    "IFN": ("R", "h i"),
}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
WIDE_NETS = {"VSS", "VDD"}

# geometry, um
GRID = 0.005
NWELL_MARGIN = 1.5  # the NWell of a PMOS row beyond its units, so the buried layer that the deck derives covers the ties'
GAP = {"mos": 0.6, "res": 0.8, "cap": 1.2}
TRACK, WIDE_TRACK, TRACK_SPACE, TWIN_SPACE = 0.5, 1.0, 0.4, 1.2
STUB = 0.3
SPINE, SPINE_SPACE = 0.5, 1.5  # spines run long, so they keep apart
VIA = {"via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05), "via3": (0.19, 0.29, 0.05),
       "via4": (0.19, 0.29, 0.05), "cont": (0.16, 0.2, 0.07), "topvia1": (0.42, 0.42, 0.42)}


class Stop(Exception):
    pass


# ---------------------------------------------------------------- the netlist

def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[munpfk]?)", text.strip().lower())
    if not match:
        raise Stop(f"cannot read the size {text}")
    return float(match[1]) * {"": 1, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def subcircuits():
    """{name: (ports, [(instance, nodes, model, params)])} from every file in ip/."""
    found = {}
    for path in sorted((ROOT / "ip").glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split(";")[0].rstrip()
            if text.strip().startswith("+") and lines:
                lines[-1] += " " + text.strip()[1:]
            elif text.strip() and not text.strip().startswith("*"):
                lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found[words[1].lower()] = ([w.upper() for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current[1].append((words[0].lower(), [n.upper() for n in nodes[:-1]], nodes[-1].lower(), params))
    return found


KIT = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


def devices():
    """The core's devices, flat: {block.instance: (kind, nets, {w, l, ng} in um)}, and its ports."""
    subs = subcircuits()
    if TOP not in subs:
        raise Stop(f"ip/*.spice defines no subcircuit {TOP}")
    ports, elements = subs[TOP]
    flat, owner = {}, {}

    def add(name, nets, model, params):
        if model not in KIT:
            raise Stop(f"{name}: {model} is no device that this script draws")
        if number(params.get("m", "1")) != 1:
            raise Stop(f"{name}: draw copies as instances of their own, not m=")
        size = {"w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6, "ng": int(params.get("ng", "1"))}
        flat[name] = (KIT[model], nets, size)

    for instance, nodes, model, params in elements:
        if model in KIT:
            add(f"{TOP}.{instance}", nodes, model, params)
            continue
        if model not in subs:
            raise Stop(f"{TOP}.{instance}: no subcircuit {model} in ip/")
        inner_ports, inner = subs[model]
        outside = dict(zip(inner_ports, nodes))
        for name, inner_nodes, inner_model, inner_params in inner:
            nets = []
            for node in inner_nodes:
                if node not in outside and owner.setdefault(node, model) != model or node in ports and node not in outside:
                    raise Stop(f"the inner net {node} of {model} has a name used elsewhere in {TOP}: rename it")
                nets.append(outside.get(node, node))
            add(f"{model}.{name.lower()}", nets, inner_model, inner_params)
    return flat, ports


# ---------------------------------------------------------------- drawing helpers

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LIB = db.Library.library_by_name("SG13_dev")
layer = {name: ly.layer(*spec) for name, spec in L.items()}


def snap(value):
    """To the 5 nm grid of the kit."""
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, name, x1, y1, x2, y2):
    """As many cuts as fit in the overlap x1..x2, y1..y2 with their enclosure all round."""
    size, space, enclosure = VIA[name]
    x1, x2, y1, y2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure, min(y1, y2) + enclosure, max(y1, y2) - enclosure
    nx, ny = (max(0, int((span - GRID + space + 1e-6) // (size + space))) for span in (x2 - x1, y2 - y1))
    if not nx or not ny:
        raise Stop(f"no room for {name} in {x2 - x1 + 2 * enclosure:.3f} x {y2 - y1 + 2 * enclosure:.3f} um")
    x0 = math.ceil(((x1 + x2 - nx * size - (nx - 1) * space) / 2 - 1e-9) / GRID) * GRID
    y0 = math.ceil(((y1 + y2 - ny * size - (ny - 1) * space) / 2 - 1e-9) / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(cell, name, x, y, x + size, y + size)


def pcell(name, **params):
    """One PCell variant. IHP's PCells take their sizes as strings."""
    declaration = LIB.layout().pcell_declaration(name)
    given = {key: f"{value:.6g}u" if isinstance(value, float) else str(value) for key, value in params.items()}
    cell = ly.cell(ly.add_pcell_variant(LIB, declaration.id(), given))
    if cell is None or cell.bbox().empty():
        raise Stop(f"the PCell {name} {given} drew nothing")
    return cell


def boxes(cell, name):
    """The distinct boxes of a layer, in um, the cell's own and its children's."""
    found, shapes = set(), cell.begin_shapes_rec(layer[name])
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon():
            found.add(shapes.shape().dbox.transformed(shapes.dtrans()) if shapes.shape().is_box()
                      else shapes.shape().dpolygon.transformed(shapes.dtrans()).bbox())
        shapes.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


class Unit:
    """A piece of a row: its cell, its gap to the next, and per role the places (x, y1, y2) where a
    stub may start on Metal3: the cut below (Via2, or Via3 on a capacitor) spans y1 to y2."""

    def __init__(self, cell, anchors, gap):
        self.cell, self.anchors, self.gap = cell, anchors, gap
        self.box = cell.dbbox()


CELLS = {}


def cached(key, make):
    if key not in CELLS:
        CELLS[key] = make()
    return CELLS[key]


def mos_unit(kind, w, l, ng):
    """A MOS with its straps: sources and drains on Metal2 across the fingers, gates joined by a poly bar
    above them, and the bar on Metal1 and Metal2."""
    wf = w / ng
    if wf < 1.0 - 1e-9:
        raise Stop(f"{kind} w={w:g}u ng={ng}: fingers under 1 um leave no room for two straps")
    if wf < 0.3 and abs(wf * 100 - round(wf * 100)) > 1e-6:
        raise Stop(f"{kind} w={w:g}u ng={ng}: a finger under 0.3 um that is no multiple of 10 nm gets no contacts")

    def make():
        cell = ly.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
        device = pcell(kind, w=w, l=l, ng=ng)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        columns = [b for b in boxes(device, "m1") if b.top >= wf - 1e-3 and b.bottom <= 1e-3]
        columns = sorted({(round(b.left, 3), round(b.right, 3)): b for b in columns}.values(), key=lambda b: b.left)
        fingers = [b for b in boxes(device, "poly") if b.height() > wf]
        if len(columns) != ng + 1 or len(fingers) != ng:
            raise Stop(f"{kind} w={w:g} l={l:g} ng={ng}: found {len(columns)} contact columns and {len(fingers)} gates")
        left, right = columns[0].left, columns[-1].right
        h = min(0.8, (wf - 0.1 - 0.3) / 2)
        bands = {"s": (0.05, 0.05 + h), "d": (wf - 0.05 - h, wf - 0.05), "g": (wf + 0.28, wf + 0.58)}
        # stubs: s, d and g three at a time, 0.6 um apart, a set every 2.4 um or more
        sets = max(1, int((right - left + 0.6) // 2.4))
        anchors = {"s": [], "d": [], "g": []}
        for n in range(sets):
            centre = left + (n + 0.5) * (right - left) / sets
            for role, dx in (("s", -0.6), ("d", 0.0), ("g", 0.6)):
                anchors[role].append(centre + dx)
        x1 = min(columns[0].center().x - 0.2, min(min(xs) for xs in anchors.values()) - STUB / 2 - 0.05)
        x2 = max(columns[-1].center().x + 0.2, max(max(xs) for xs in anchors.values()) + STUB / 2 + 0.05)
        for n, column in enumerate(columns):
            y1, y2 = bands["s" if n % 2 == 0 else "d"]
            cx = column.center().x
            box(cell, "m1", cx - 0.15, y1, cx + 0.15, y2)
            vias(cell, "via1", cx - 0.15, y1, cx + 0.15, y2)
        for role in "sd":
            box(cell, "m2", x1, bands[role][0], x2, bands[role][1])
        # gate bar
        g1, g2 = wf + 0.25, wf + 0.61
        p1, p2 = min(f.left for f in fingers), max(f.right for f in fingers)
        if p2 - p1 < 0.4:
            p1, p2 = (p1 + p2) / 2 - 0.2, (p1 + p2) / 2 + 0.2
        for finger in fingers:
            box(cell, "poly", finger.left, wf, finger.right, g2)
        box(cell, "poly", p1, g1, p2, g2)
        vias(cell, "cont", p1, g1, p2, g2)
        box(cell, "m1", min(p1, x1), bands["g"][0], max(p2, x2), bands["g"][1])
        box(cell, "m2", x1, bands["g"][0], x2, bands["g"][1])
        vias(cell, "via1", p1, bands["g"][0], p2, bands["g"][1])
        points = {role: [(x, *bands[role]) for x in xs] for role, xs in anchors.items()}
        for role, xs in anchors.items():
            for x in xs:
                vias(cell, "via2", x - STUB / 2, bands[role][0], x + STUB / 2, bands[role][1])
        return Unit(cell, points, GAP["mos"])

    return cached(("mos", kind, w, l, ng), make)


def tap_unit(kind):
    def make():
        cell = ly.create_cell(kind)
        tie = pcell(kind, w="1u", l="1u")
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))
        box(cell, "m2", 0.2, 0.25, 0.8, 0.75)
        vias(cell, "via1", 0.2, 0.25, 0.8, 0.75)
        vias(cell, "via2", 0.35, 0.25, 0.65, 0.75)
        return Unit(cell, {"rail": [(0.5, 0.25, 0.75)]}, GAP["mos"])

    return cached(("tap", kind), make)


def res_unit(w, l, segments):
    """A resistor as segments in series, side by side, joined at alternate ends on Metal1."""

    def make():
        cell = ly.create_cell(f"rppd_w{w:g}_l{l:g}_x{segments}".replace(".", "p"))
        part = pcell("rppd", w=w, l=l / segments, b="0")
        pitch = w + 1.0
        body = boxes(part, "polyres")
        if not body or abs(body[0].height() - l / segments) > 0.002:
            raise Stop(f"rppd w={w:g} l={l / segments:g}: the PCell drew another length")
        pins = sorted(boxes(part, "m1"), key=lambda b: b.bottom)
        low, high = pins[0], pins[-1]
        for n in range(segments):
            cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(n * pitch, 0)))
        for n in range(segments - 1):
            pin = high if n % 2 == 0 else low
            box(cell, "m1", n * pitch + pin.left, pin.bottom, (n + 1) * pitch + pin.right, pin.top)
        last = (segments - 1) * pitch
        ends = {"a": (low, 0.0), "b": (high if segments % 2 else low, last)}
        centre = (last + w) / 2
        points = {}
        for role, (pin, dx) in ends.items():
            x = centre - 0.4 if role == "a" else centre + 0.4
            y1, y2 = pin.bottom, pin.top
            vias(cell, "via1", dx + pin.left, y1, dx + pin.right, y2)
            box(cell, "m2", min(dx + pin.left, x - STUB / 2), y1, max(dx + pin.right, x + STUB / 2), y2)
            vias(cell, "via2", x - STUB / 2, y1, x + STUB / 2, y2)
            points[role] = [(x, y1, y2)]
        return Unit(cell, points, GAP["res"])

    return cached(("res", w, l, segments), make)


def cap_unit(w, l):
    """A MIM capacitor; the top plate leaves on TopMetal1 for a Metal5 island above the plate, the
    bottom plate (Metal5) on a tab of its own. Both come down to Metal4, where the stubs start."""

    def make():
        cell = ly.create_cell(f"cmim_w{w:g}_l{l:g}".replace(".", "p"))
        cap = pcell("cmim", w=w, l=l)
        cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans()))
        plate = [b for b in boxes(cap, "m5")][0]
        top = plate.top
        # top plate: TopMetal1 tab from the plate up to an island
        tx1, tx2 = 0.6, 2.8
        iy1, iy2 = top + 1.4, top + 3.6
        box(cell, "tm1", tx1, l - 2.4, tx2, iy2)
        box(cell, "m5", tx1, iy1, tx2, iy2)
        box(cell, "m4", tx1, iy1, tx2, iy2)
        vias(cell, "topvia1", tx1, iy1, tx2, iy2)
        vias(cell, "via4", tx1, iy1, tx2, iy2)
        # bottom plate: a Metal5 tab
        bx1, bx2 = w - 1.6, w - 0.4
        box(cell, "m5", bx1, top - 0.5, bx2, top + 2.0)
        box(cell, "m4", bx1, top + 0.6, bx2, top + 2.0)
        vias(cell, "via4", bx1, top + 0.6, bx2, top + 2.0)
        points = {"t": [((tx1 + tx2) / 2, (iy1 + iy2) / 2 - 0.25, (iy1 + iy2) / 2 + 0.25)],
                  "b": [((bx1 + bx2) / 2, top + 1.05, top + 1.55)]}
        for x, y1, y2 in points["t"] + points["b"]:
            vias(cell, "via3", x - STUB / 2, y1, x + STUB / 2, y2)
        return Unit(cell, points, GAP["cap"])

    return cached(("cap", w, l), make)


# ---------------------------------------------------------------- placement

def build_units(flat):
    """Every row's units: [(row, [(unit, {role: net}, is a tap or dummy, item)], directions)]."""
    count = {}
    for entry in ROWS:
        for item in entry[2] if entry[0] == "row" else []:
            key = item[0] if isinstance(item, tuple) else item
            if key not in ("tap", "dummy"):
                count[key] = count.get(key, 0) + 1
    missing = sorted(set(flat) - set(count))
    unknown = sorted(set(count) - set(flat))
    if missing or unknown:
        raise Stop("ROWS must place every device of the core once or more: "
                   + (f"not placed {', '.join(missing)}; " if missing else "")
                   + (f"not in the netlist {', '.join(unknown)}" if unknown else ""))
    used = {name: 0 for name in count}
    rows = []
    for entry in ROWS:
        if entry[0] != "row":
            continue
        _, name, items, directions = entry
        kinds = {flat[i if isinstance(i, str) else i[0]][0] for i in items if i not in ("tap", "dummy")}
        mos = kinds & {"nmos", "pmos"}
        if len(mos) > 1 or mos and kinds - mos:
            raise Stop(f"row {name} mixes {', '.join(sorted(kinds))}")
        kind = mos.pop() if mos else "passive"
        placed = []
        for n, item in enumerate(items):
            if item == "tap":
                placed.append((tap_unit({"nmos": "ptap1", "pmos": "ntap1"}[kind]), {"rail": RAILS[kind]}, True, item))
                continue
            if item == "dummy":
                near = [i for i in items[n + 1:] + items[:n][::-1] if i not in ("tap", "dummy")]
                _, _, size = flat[near[0]]
                wf = size["w"] / size["ng"]
                unit = mos_unit(kind, 2 * wf, size["l"], 2)
                placed.append((unit, {role: RAILS[kind] for role in "sdg"}, True, item))
                continue
            device, segments = (item, 1) if isinstance(item, str) else item
            dkind, nets, size = flat[device]
            share, used[device] = used[device], used[device] + 1
            if dkind in ("nmos", "pmos"):
                if nets[3] != RAILS[dkind]:
                    raise Stop(f"{device}: its body is on {nets[3]}, not {RAILS[dkind]}")
                pieces = count[device]
                if size["ng"] < pieces:
                    raise Stop(f"{device}: ng={size['ng']} is fewer than its {pieces} places in ROWS")
                ng = size["ng"] // pieces + (share < size["ng"] % pieces)
                unit = mos_unit(dkind, size["w"] / size["ng"] * ng, size["l"], ng)
                placed.append((unit, {"d": nets[0], "g": nets[1], "s": nets[2]}, False, device))
            elif dkind == "rppd":
                if count[device] > 1:
                    raise Stop(f"{device}: give a resistor one place, with its segments as (name, k)")
                if nets[2] != "VSS":
                    raise Stop(f"{device}: its body is on {nets[2]}, not the substrate (VSS)")
                placed.append((res_unit(size["w"], size["l"], segments), {"a": nets[0], "b": nets[1]}, False, device))
            else:
                pieces = count[device]
                placed.append((cap_unit(size["w"], size["l"] / pieces), {"t": nets[0], "b": nets[1]}, False, device))
        rows.append((name, placed, directions))
    return rows


def twin(net):
    """OUTN for OUTP, and so on, if WIRES has it."""
    if net[-1:] not in ("P", "N"):
        return None
    other = net[:-1] + {"P": "N", "N": "P"}[net[-1]]
    return other if other in WIRES else None


def place(rows):
    """Stack the rows and channels; returns the placed anchors, each channel's tracks and each row's half width."""
    top = ly.create_cell(TOP)
    anchors, channels, y = [], {}, 0.0
    order = [entry[1] for entry in ROWS]
    built = {name: (placed, directions) for name, placed, directions in rows}
    tracks = {}
    for kind, name, *_ in ROWS:
        if kind == "channel":  # twins mirrored about the lone nets, so each has the other's neighbours
            nets = [net for net, (_, where) in WIRES.items() if name in where.split()]
            pairs = [net for net in nets if twin(net) in nets and net.endswith("P")]
            lone = [net for net in nets if net not in pairs and twin(net) not in pairs]
            tracks[name] = pairs[::-1] + lone + [twin(net) for net in pairs]
    for net, (_, where) in WIRES.items():
        for name in where.split():
            if name not in tracks:
                raise Stop(f"WIRES[{net}] names the channel {name}, which ROWS lacks")
    halves = {}
    for entry in ROWS:
        kind, name = entry[:2]
        if kind == "channel":
            nets = tracks[name]
            y += 0.6
            spots = {}
            for n, net in enumerate(nets):
                if n and (bool(twin(net)) != bool(twin(nets[n - 1])) or twin(net) == nets[n - 1]):  # twins keep away from the lone nets and each other
                    y += TWIN_SPACE - TRACK_SPACE
                width = WIDE_TRACK if net in WIDE_NETS else TRACK
                spots[net] = (y, y + width)
                y += width + TRACK_SPACE
            y += 0.6 - TRACK_SPACE if nets else 0.6
            channels[name] = spots
            continue
        placed, directions = built[name]
        width = sum(unit.box.width() for unit, *_ in placed) + sum(unit.gap for unit, *_ in placed[1:])
        halves[name] = width / 2
        bottom = min(unit.box.bottom for unit, *_ in placed)
        base = y - bottom
        x = snap(-width / 2)
        wells = []
        for n, (unit, nets, rail, device) in enumerate(placed):
            if n:
                x += max(unit.gap, placed[n - 1][0].gap)
            mirrored = x + unit.box.width() / 2 > 1e-6
            if mirrored:
                trans = db.DTrans(db.DTrans.M90, snap(x + unit.box.right), snap(base))
            else:
                trans = db.DTrans(snap(x - unit.box.left), snap(base))
            top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
            wells.append(unit.box.transformed(trans))
            for role, points in unit.anchors.items():
                if role not in nets:
                    continue
                way = directions.get(device, directions.get("rail" if rail else role))
                if way not in ("up", "down", "both"):
                    raise Stop(f"row {name} gives no direction for {role}")
                for px, y1, y2 in points:
                    point = trans * db.DPoint(px, y1)
                    here = order.index(name)
                    for step in ([1, -1] if way == "both" else [1] if way == "up" else [-1]):
                        at = here + step
                        if not 0 <= at < len(ROWS) or ROWS[at][0] != "channel":
                            raise Stop(f"row {name} has no channel {'above' if step > 0 else 'below'} it")
                        anchors.append((point.x, point.y, point.y + y2 - y1, nets[role], ROWS[at][1], step, f"{name}/{role}"))
            x += unit.box.width()
        if any(unit.cell.name.startswith("pmos") or unit.cell.name == "ntap1" for unit, *_ in placed):
            area = db.DBox()
            for b in wells:
                area += b
            box(top, "nwell", area.left - NWELL_MARGIN, area.bottom - NWELL_MARGIN, area.right + NWELL_MARGIN, area.top + NWELL_MARGIN)
        y = base + max(unit.box.top for unit, *_ in placed)
    return top, anchors, channels, halves


def wire(top, anchors, channels, halves, ports):
    spans, stubs = {}, []  # (net, channel): [x1, x2]; the Metal3 stubs as (x1, x2, y1, y2)
    for x, y1, y2, net, channel, step, where in anchors:
        if net not in channels[channel]:
            raise Stop(f"{where}: the net {net} needs a trunk in channel {channel}: add it to WIRES['{net}']")
        t1, t2 = channels[channel][net]
        x1, x2 = x - STUB / 2, x + STUB / 2
        if step > 0:  # Metal3 from the unit's Via2 (or Via3) up to the trunk
            box(top, "m3", x1, y1, x2, t2)
            vias(top, "via3", x1, t1, x2, t2)
            stubs.append((x1, x2, y1, t2))
        else:  # Metal3 and Metal4 pads, then Metal5 down to the trunk
            c = (y1 + y2) / 2
            p1, p2 = min(y1, c - 0.25), max(y2, c + 0.25)
            box(top, "m3", x1, p1, x2, p2)
            box(top, "m4", x1, p1, x2, p2)
            vias(top, "via3", x1, p1, x2, p2)
            vias(top, "via4", x1, p1, x2, p2)
            box(top, "m5", x1, t1, x2, p2)
            vias(top, "via4", x1, t1, x2, t2)
        span = spans.setdefault((net, channel), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    # spines: a net's trunks in several channels meet on a Metal3 line on its side, just beyond the
    # rows between them and clear of other spines and stubs; twins lie mirrored
    order = [entry[1] for entry in ROWS]
    spine_x, lines = {}, []  # lines: (x, low, high)

    def extent(net):
        named = WIRES[net][1].split()
        ys = [channels[c][net] for c in named]
        at = sorted(order.index(c) for c in named)
        between = [halves[name] for name in order[at[0] + 1:at[-1]] if name in halves]
        return min(y for y, _ in ys), max(y for _, y in ys), max(between, default=0.0)

    def free(x, low, high):
        crowded = any(abs(lx - x) < SPINE + SPINE_SPACE and ll < high + 1.0 and lh > low - 1.0 for lx, ll, lh in lines)
        crossed = any(x1 - 0.3 < x + SPINE / 2 and x2 + 0.3 > x - SPINE / 2 and y1 < high + 0.3 and y2 > low - 0.3
                      for x1, x2, y1, y2 in stubs)
        return not crowded and not crossed

    for net, (side, where) in WIRES.items():
        named = where.split()
        lost = [c for c in named if (net, c) not in spans]
        if lost:
            raise Stop(f"WIRES['{net}'] lists channel {', '.join(lost)}, where no terminal of {net} comes")
        if len(named) < 2 or net in spine_x:
            continue
        if side not in ("L", "R"):
            raise Stop(f"WIRES['{net}'] joins several channels and needs a side, L or R")
        pair = [net]
        other = twin(net)
        if other and WIRES[other][0] == {"L": "R", "R": "L"}[side] and WIRES[other][1] == where:
            pair.append(other)
        sizes = {one: extent(one) for one in pair}
        offset = max(clearance for _, _, clearance in sizes.values()) + 1.0 + SPINE / 2
        sign = {one: -1 if WIRES[one][0] == "L" else 1 for one in pair}
        while not all(free(sign[one] * offset, *sizes[one][:2]) for one in pair):
            offset += 0.1
        for one in pair:
            low, high, _ = sizes[one]
            spine_x[one] = snap(sign[one] * offset)
            lines.append((spine_x[one], low, high))
            box(top, "m3", spine_x[one] - SPINE / 2, low, spine_x[one] + SPINE / 2, high)
    for (net, channel), span in spans.items():
        t1, t2 = channels[channel][net]
        other = spans.get((twin(net), channel), span)  # twins span alike
        x1, x2 = min(span[0], -other[1]) - STUB / 2, max(span[1], -other[0]) + STUB / 2
        if net in spine_x:
            x1, x2 = min(x1, spine_x[net] - SPINE / 2), max(x2, spine_x[net] + SPINE / 2)
            vias(top, "via3", spine_x[net] - SPINE / 2, t1, spine_x[net] + SPINE / 2, t2)
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        box(top, "m4", x1, t1, x2, t2)
    # every port labelled on a trunk, in the subcircuit's order
    for port in ports:
        if port not in WIRES:
            raise Stop(f"the port {port} has no trunk: add it to WIRES")
        channel = WIRES[port][1].split()[0]
        t1, t2 = channels[channel][port]
        x1, x2 = spans[port, channel]
        x = spine_x.get(port, (x1 + x2) / 2)
        top.shapes(ly.layer(*LABEL["m4"])).insert(db.DText(port, db.DTrans(x, (t1 + t2) / 2)))


def main():
    if LIB is None:
        raise Stop("no library SG13_dev: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    flat, ports = devices()
    rows = build_units(flat)
    top, anchors, channels, halves = place(rows)
    wire(top, anchors, channels, halves, ports)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    ly.write(str(OUT), options)
    b = top.dbbox()
    print(f"core: {len(flat)} devices, {b.width():.2f} x {b.height():.2f} um = {b.area():.0f} um2 -> {OUT.relative_to(ROOT)}", flush=True)


try:
    main()
except Stop as error:  # KLayout drops the message of a SystemExit, and its status
    print(f"layout/core.py: {error}", file=sys.stderr, flush=True)
    sys.exit(1)
