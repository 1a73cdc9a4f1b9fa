"""The drawn core of jacmix-wideif: build/layout/core.gds, from IHP's PCells (library SG13_dev).

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

Sizes (w, l, ng) are read from ip/core.spice and the blocks that it instantiates, every time.
ROWS stacks rows of units and channels from the bottom up, each row centred on the vertical axis,
with the units right of the axis mirrored. A device named n times in the rows is split into n
parallel units, a resistor item (name, k) into k series segments. COVERS lays capacitors over the
rows beside a channel. CHANNELS gives each channel its tracks, bottom up, and the nets on each.

Every terminal sends straight Metal3 stubs to its net's Metal4 lane in the channels that its row
names for it, across any rows between; a capacitor's plates reach their lanes on Metal5. A lane
spans only its stubs. RISERS joins a net's lanes in several channels on a vertical Metal3 line,
at an x or at the left (L) or right (R) edge; nets in SPLIT keep a lane on each side of the axis,
each joined to its own edge.

The script stops and says what to change wherever the tables and the netlist disagree, or a stub
finds no free place.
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
     "tm1": (126, 0), "nwell": (31, 0)}
LABEL = (50, 25)

# rows, bottom up
# a row: its items left to right, where each role's stubs go, and options
# roles: g, s, d of a mos; a, b of a resistor; t (top plate) and b of a capacitor; rail of taps and
# dummies. A device's own name gives a dict of its roles, and by_net sends a net's stubs anywhere.
# options: gate "up" or "down"; bar "s" or "d", the side strapped on a Metal1 bar beyond the
# diffusion opposite the gates (the other is strapped on Metal2 across the fingers); align "top";
# flip (resistors with their heads at the top); turn (resistors lying along the row); swap
# (resistors joined the other way round); near (roles with one stub, at the strap's end nearest the axis)
ROWS = [
    ("channel", "rf"),
    ("row", "input", ["gm.xccp", ("gap", 1.2), ("gm.xrbp", 2), ("gm.xrbn", 2), ("gap", 1.2), "gm.xccn"],
     dict(t="rf", b="gate", a="gate"), dict(align="top", flip={"gm.xrbp", "gm.xrbn"})),
    ("channel", "gate"),
    ("row", "gm", ["tap", "dummy", "gm.xm1", "tap", "gm.xmb", "tap", "gm.xm2", "dummy", "tap"],
     dict(g="gate", s="gate", d="a", rail="gate", **{"gm.xmb": dict(d="gate")}),
     dict(gate="down", bar="d", near={"d"}, split=True)),
    ("channel", "a"),
    ("row", "quad1", ["tap", "dummy", "quad.xm1", "quad.xm2", "quad.xm3", "quad.xm4", "dummy", "tap"],
     dict(g="m", s="a", d="b", rail="m"), dict(gate="up", bar="s", split=True, at=dict(d=0.05, s=0.7, g=0.5))),
    ("channel", "m"),
    ("row", "quad2", ["afload.xrsp", ("gap", 3.0), "tap", "dummy", "quad.xm4", "quad.xm3", "quad.xm2", "quad.xm1",
                      "dummy", "tap", ("gap", 3.0), "afload.xrsn"],
     dict(g="m", s="a", d="b", rail="m", a="b", b="b"),
     dict(gate="down", bar="d", split=True, at=dict(s=0.95, d=0.3, g=0.5), turn={"afload.xrsp", "afload.xrsn"}, swap={"afload.xrsp"})),
    ("channel", "b"),
    ("row", "load", ["tap", "dummy", "afload.xmlp", "tap", "afload.xmln", "dummy", "tap"],
     dict(g="e", s="e", d="b", rail="e"), dict(gate="up", bar="d", near={"d", "g"}, split=True)),
    ("channel", "e"),
    ("row", "fb", ["afload.xcnp", ("gap", 0.6), "afload.xrdp", ("gap", 2.0), "tap", "dummy", "afload.xmfp", "tap",
                   "afload.xmfn", "dummy", "tap", ("gap", 2.0), "afload.xrdn", ("gap", 0.6), "afload.xcnn"],
     dict(g="f", s="f", d="e", rail="e", t="f", b="e", a="e"),
     dict(gate="up", bar="d", split=True, at=dict(d=0.0), by_net={"VCM": "f"})),
    ("channel", "f"),
    ("row", "tail", [("afload.xrfp", 4), ("gap", 2.0), "tap", "afload.xmft", "afload.xmtb", "afload.xmft", "tap",
                     ("gap", 2.0), ("afload.xrfn", 4)],
     dict(d="f", g="g", s="g", rail="g", a="f", b="f", **{"afload.xmtb": dict(d="g")}),
     dict(gate="up", bar="d")),
    ("channel", "g"),
    ("row", "misc_n", ["tap", "afload.xmin", "afload.xmtn", "afload.xmws", "afload.xmrd", "tap", "afload.xmsk", "tap",
                       "afload.xmrs", "afload.xmcb", "tap"],
     dict(d="g", g="h", s="h", rail="h"),
     dict(gate="up", bar="d", by_net={"TREP": "h", "WIDEB": "h", "FBIAS": "h", "IBCM": "h"})),
    ("channel", "h"),
    ("row", "misc_p", ["tap", "afload.xmdv", "afload.xmtr", "afload.xmto", "tap", "afload.xmip", "afload.xmtp",
                       "afload.xmrp", "tap", ("gap", 2.0), ("afload.xrfr", 2)],
     dict(d="h", g="h", s="h", rail="h", a="i", b="i"),
     dict(gate="up", bar="s", by_net={"FSRC": "i"}, flip={"afload.xrfr"})),
    ("channel", "i"),
    ("row", "amp_p", ["tap", "afload.xmem", "afload.xmed", "tap", "afload.xmef", "afload.xmeg", "tap"],
     dict(d="k", g="k", s="i", rail="i"), dict(gate="up", bar="s")),
    ("channel", "k"),
    ("row", "amp_n", ["tap", "afload.xmeh", "afload.xmea", "afload.xmet", "afload.xmeb", "afload.xmei", "tap",
                      "afload.xrz"],
     dict(d="k", g="j", s="j", rail="j", a="j", b="j",
          **{"afload.xmeh": dict(g="k"), "afload.xmei": dict(g="k"), "afload.xmet": dict(d="j")}),
     dict(gate="up", bar="d", axis=3, flip={"afload.xrz"})),
    ("channel", "j"),
]

# capacitors laid over the rows beside a channel: (channel, "up" or "down" from it, items)
COVERS = [
    ("f", "up", ["afload.xcfp", ("gap", 1.2), "afload.xcfb", ("gap", 1.2), "afload.xcfn"]),
    ("top", "down", ["afload.xcc", ("gap", 1.2), "gm.xcb"]),
    ("top", "up", ["afload.xcvd"]),
]

# a channel's tracks, bottom up; nets that share a track keep apart along it, and a rail may take
# a second track (VSS2)
CHANNELS = {
    "rf": ["RFP RFN"],
    "gate": ["GATEP GATEN", "IBGM", "VSS"],
    "a": ["GMP", 2.4, "GMN"],
    "m": ["LOQP", 1.5, "LOQN VSS"],
    "b": ["OUTP", 2.4, "OUTN SENSE"],
    "e": ["LGP LGN", "VDD", "GP GN"],
    "f": ["VSS", "FBIAS", "IFN", "IFP", "VCM", "FTAIL", "FGP FGN"],
    "g": ["VCM", "IBFB", "TGATE", "VDD"],
    "h": ["VSS", "CTL", "TREP", "WIDE", "WIDEB", "IBCM", "FBIAS", "VCM", "TGATE", "IBFB", "VDD"],
    "i": ["VDD", "FSRC"],
    "k": ["DA", "DB", "DC", "CTL"],
    "j": ["VSS", "ETAIL", "VREF", "SENSE", "IBCM", "CZ"],
    "top": ["VSS", "IBGM", "CTL", "CZ", "VCM", "VDD"],
}

# vertical lines that join a net's lanes: at an x, or at the left (L) or right (R) edge beyond the
# rows, in the order of EDGE_ORDER outwards; nets in SPLIT keep one lane on each side of the axis
RISERS = {"VSS": ["L", "R"], "VDD": ["L", "R"], "SENSE": ["L", "R"], "IBGM": ["L"],
          "VCM": [-36.6], "TGATE": [35.0], "IBFB": [36.6], "CTL": [38.2], "CZ": [33.4], "FBIAS": [-33.4], "IBCM": [-35.0]}
SPLIT = {"VSS", "VDD", "SENSE"}
EDGE_ORDER = ["VSS", "VDD", "SENSE", "IBGM"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# geometry, um
GRID = 0.005
NWELL_MARGIN = 1.5  # beyond the units, so the buried layer that the deck derives covers the ties
GAP = {"mos": 0.6, "res": 0.8, "cap": 1.2}
LANE, SUPPLY_LANE, LANE_SPACE = 0.5, 0.8, 0.9
CHANNEL_MARGIN = 0.6
STUB, STUB_SPACE = 0.3, 0.3
REACH = 0.7
SPLIT_FINGER, SPLIT_SHARE = 1.2, 0.45  # fingers this wide or wider are split, each role contacted on this share
EDGE, EDGE_PITCH = 1.0, 1.6
VIA = {"via1": (0.19, 0.22, 0.05), "via2": (0.19, 0.22, 0.05), "via3": (0.19, 0.22, 0.05),
       "via4": (0.19, 0.22, 0.05), "cont": (0.16, 0.18, 0.07), "topvia1": (0.42, 0.42, 0.42)}


class Stop(Exception):
    pass


# netlist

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
        for raw in path.read_text(encoding="utf-8").splitlines():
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


# drawing helpers

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LIB = db.Library.library_by_name("SG13_dev")
layer = {name: ly.layer(*spec) for name, spec in L.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, name, x1, y1, x2, y2):
    """As many cuts as fit in x1..x2, y1..y2 with their enclosure all round."""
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
    """A piece of a row: its cell, its gap to the next, and per role its straps, each (layer, x1, x2,
    y1, y2): a Metal1 or Metal2 strap where a stub may land anywhere along x1..x2, or a Metal5 tab of
    a capacitor, which runs on to its lane from the edge y1 (y2 says which way it leaves)."""

    def __init__(self, cell, straps, gap, frame=None):
        self.cell, self.straps, self.gap = cell, straps, gap
        self.box = frame or cell.dbbox()


CELLS = {}


def cached(key, make):
    if key not in CELLS:
        CELLS[key] = make()
    return CELLS[key]


def mos_unit(kind, w, l, ng, bar, split=False):
    """A MOS with its gates joined by a poly bar above the fingers (Metal1 on it), the bar role's
    columns run down to a Metal1 bar below the diffusion, and the other role's joined on Metal2
    across the fingers. Split, the bar role is contacted on the lower part of each finger and the
    other on the upper part, where its Metal2 strap lies; otherwise the PCell's full columns stay
    and the strap lies low."""
    wf = w / ng
    if wf < 0.5 - 1e-9:
        raise Stop(f"{kind} w={w:g}u ng={ng}: fingers under 0.5 um leave no room for the Metal2 strap")
    band_role = {"s": "d", "d": "s"}[bar]
    split = split and wf >= SPLIT_FINGER

    def make():
        cell = ly.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}_{bar}{'_split' if split else ''}".replace(".", "p"))
        device = pcell(kind, w=w, l=l, ng=ng)
        columns = [b for b in boxes(device, "m1") if b.top >= wf - 1e-3 and b.bottom <= 1e-3]
        columns = sorted({(round(b.left, 3), round(b.right, 3)): b for b in columns}.values(), key=lambda b: b.left)
        fingers = [b for b in boxes(device, "poly") if b.height() > wf]
        if len(columns) != ng + 1 or len(fingers) != ng:
            raise Stop(f"{kind} w={w:g} l={l:g} ng={ng}: found {len(columns)} contact columns and {len(fingers)} gates")
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        role = {n: "s" if n % 2 == 0 else "d" for n in range(ng + 1)}
        if split:
            # the PCell's contacts and Metal1 give way to staggered ones, so that a source column
            # and the drain column beside it face each other over almost none of their length
            cell.flatten(True)
            for name in ("cont", "m1"):
                cell.shapes(layer[name]).clear()
            cell.shapes(ly.layer(8, 2)).clear()
            reach = wf * SPLIT_SHARE
            for n, column in enumerate(columns):
                low = role[n] == bar
                c1, c2 = (0.07, reach) if low else (wf - reach, wf - 0.07)
                count = max(1, int((c2 - c1 + 0.18 + 1e-6) // 0.34))
                start = c1 if low else c2 - count * 0.34 + 0.18
                for k in range(count):
                    y = start + k * 0.34
                    box(cell, "cont", column.left, y, column.right, y + 0.16)
                box(cell, "m1", column.left, start - 0.05, column.right, start + count * 0.34 - 0.18 + 0.05)
        role = {n: "s" if n % 2 == 0 else "d" for n in range(ng + 1)}
        # gates
        g1, g2 = wf + 0.25, wf + 0.61
        p1, p2 = min(f.left for f in fingers), max(f.right for f in fingers)
        if p2 - p1 < 0.5:
            p1, p2 = (p1 + p2) / 2 - 0.25, (p1 + p2) / 2 + 0.25
        for finger in fingers:
            box(cell, "poly", finger.left, wf, finger.right, g2)
        box(cell, "poly", p1, g1, p2, g2)
        vias(cell, "cont", p1, g1, p2, g2)
        box(cell, "m1", p1, g1 + 0.03, p2, g2 - 0.03)
        # bar below the diffusion
        ends = [c.center().x for n, c in enumerate(columns) if role[n] == bar]
        b1, b2 = min(ends) - 0.2, max(ends) + 0.2
        if b2 - b1 < 0.6:
            b1, b2 = (b1 + b2) / 2 - 0.3, (b1 + b2) / 2 + 0.3
        # a narrow unit has no room for three stubs side by side, so its straps reach out beyond it
        narrow = columns[-1].right - columns[0].left < 2.5
        rightward = sum(ends) / len(ends) > (columns[0].left + columns[-1].right) / 2 + 1e-3
        if narrow and rightward:
            b2 += REACH
        elif narrow:
            b1 -= REACH
        for n, column in enumerate(columns):
            if role[n] == bar:
                box(cell, "m1", column.left, -0.5, column.right, 0.1)
        box(cell, "m1", b1, -0.8, b2, -0.5)
        # Metal2 strap
        h = min(0.4, wf - 0.1)
        y1, y2 = (wf - 0.1 - h, wf - 0.1) if split else (0.05, 0.05 + h)
        xs = [c.center().x for n, c in enumerate(columns) if role[n] == band_role]
        for cx in xs:
            box(cell, "m1", cx - 0.15, y1, cx + 0.15, y2)
            vias(cell, "via1", cx - 0.15, y1, cx + 0.15, y2)
        s1, s2 = min(xs) - 0.15, max(xs) + 0.15
        if narrow and rightward:
            s1 = min(s1, columns[0].left - REACH)
        elif narrow:
            s2 = max(s2, columns[-1].right + REACH)
        box(cell, "m2", s1, y1, s2, y2)
        straps = {"g": [("m1", p1, p2, g1 + 0.03, g2 - 0.03)], bar: [("m1", b1, b2, -0.8, -0.5)],
                  band_role: [("m2", s1, s2, y1, y2)]}
        frame = cell.dbbox() + db.DBox(b1, -0.8, b2, g2) + db.DBox(s1, y1, s2, y2)
        return Unit(cell, straps, GAP["mos"], frame)

    return cached(("mos", kind, w, l, ng, bar, split), make)


def tap_unit(kind):
    def make():
        cell = ly.create_cell(kind)
        tie = pcell(kind, w="1u", l="1u")
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))
        return Unit(cell, {"rail": [("m1", 0.2, 0.8, 0.35, 0.65)]}, GAP["mos"])

    return cached(("tap", kind), make)


def res_unit(w, l, segments):
    """A resistor as segments in series, side by side, joined at alternate ends on Metal1."""

    def make():
        cell = ly.create_cell(f"rppd_w{w:g}_l{l:g}_x{segments}".replace(".", "p"))
        part = pcell("rppd", w=w, l=l / segments, b="0")
        pitch = w + 1.0
        body = boxes(part, "polyres") if "polyres" in layer else None
        pins = sorted(boxes(part, "m1"), key=lambda b: b.bottom)
        low, high = pins[0], pins[-1]
        for n in range(segments):
            cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(n * pitch, 0)))
        for n in range(segments - 1):
            pin = high if n % 2 == 0 else low
            box(cell, "m1", n * pitch + pin.left, pin.bottom, (n + 1) * pitch + pin.right, pin.top)
        last = (segments - 1) * pitch
        far = high if segments % 2 else low
        straps = {"a": [("m1", low.left, low.right, low.bottom, low.top)],
                  "b": [("m1", last + far.left, last + far.right, far.bottom, far.top)]}
        del body
        return Unit(cell, straps, GAP["res"])

    return cached(("res", w, l, segments), make)


def cap_unit(w, l, edges):
    """A MIM capacitor. Its top plate leaves on a TopMetal1 tab for a Metal5 island beyond the plate,
    its bottom plate on a Metal5 tab, each at the edge that edges gives ("up" or "down")."""

    def make():
        cell = ly.create_cell(f"cmim_w{w:g}_l{l:g}_{edges['t']}_{edges['b']}".replace(".", "p"))
        cap = pcell("cmim", w=w, l=l)
        cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans()))
        plate = boxes(cap, "m5")[0]
        straps = {}
        # top plate, near the left edge
        tx1, tx2 = 0.6, 2.8
        if edges["t"] == "up":
            box(cell, "tm1", tx1, l - 2.4, tx2, plate.top + 3.6)
            box(cell, "m5", tx1, plate.top + 1.4, tx2, plate.top + 3.6)
            vias(cell, "topvia1", tx1, plate.top + 1.4, tx2, plate.top + 3.6)
            straps["t"] = [("m5", tx1, tx2, plate.top + 1.4, 1)]
        else:
            box(cell, "tm1", tx1, plate.bottom - 3.6, tx2, 2.4)
            box(cell, "m5", tx1, plate.bottom - 3.6, tx2, plate.bottom - 1.4)
            vias(cell, "topvia1", tx1, plate.bottom - 3.6, tx2, plate.bottom - 1.4)
            straps["t"] = [("m5", tx1, tx2, plate.bottom - 1.4, -1)]
        # bottom plate, near the right edge
        bx1, bx2 = w - 1.6, w - 0.4
        edge = plate.top if edges["b"] == "up" else plate.bottom
        straps["b"] = [("m5", bx1, bx2, edge, 1 if edges["b"] == "up" else -1)]
        return Unit(cell, straps, GAP["cap"], plate)

    return cached(("cap", w, l, edges["t"], edges["b"]), make)


# placement

def gap_unit(width):
    return Unit(None, {}, 0.0, db.DBox(0, 0, width, 0))


def item_key(item):
    return item[0] if isinstance(item, tuple) else item


def build_rows(flat):
    """Every row's units: [(name, [(unit, {role: net}, rail, device, flipped)], directions, options)]."""
    count = {}
    for entry in ROWS:
        for item in entry[2] if entry[0] == "row" else []:
            key = item_key(item)
            if key not in ("tap", "dummy", "gap"):
                count[key] = count.get(key, 0) + 1
    for _, _, items in COVERS:
        for item in items:
            if item_key(item) != "gap":
                count[item_key(item)] = count.get(item_key(item), 0) + 1
    missing = sorted(set(flat) - set(count))
    unknown = sorted(set(count) - set(flat))
    if missing or unknown:
        raise Stop("ROWS and COVERS must place every device of the core: "
                   + (f"not placed {', '.join(missing)}; " if missing else "")
                   + (f"not in the netlist {', '.join(unknown)}" if unknown else ""))
    used = {name: 0 for name in count}

    def unit_for(item, directions, options, kind, neighbours):
        if isinstance(item, tuple) and item[0] == "gap":
            return gap_unit(item[1]), {}, False, "gap"
        if item == "tap":
            return tap_unit({"nmos": "ptap1", "pmos": "ntap1"}[kind]), {"rail": RAILS[kind]}, True, "tap"
        if item == "dummy":
            _, _, size = flat[neighbours[0]]
            unit = mos_unit(kind, 2 * size["w"] / size["ng"], size["l"], 2, "s")
            return unit, {role: RAILS[kind] for role in "sdg"}, True, "dummy"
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
            bar = options.get("bar", "s")
            unit = mos_unit(dkind, size["w"] / size["ng"] * ng, size["l"], ng, bar, options.get("split", False))
            return unit, {"d": nets[0], "g": nets[1], "s": nets[2]}, False, device
        if dkind == "rppd":
            if count[device] > 1:
                raise Stop(f"{device}: give a resistor one place, with its segments as (name, k)")
            if nets[2] != "VSS":
                raise Stop(f"{device}: its body is on {nets[2]}, not the substrate (VSS)")
            ends = {"a": nets[0], "b": nets[1]}
            if device in options.get("swap", ()):
                ends = {"a": nets[1], "b": nets[0]}
            return res_unit(size["w"], size["l"], segments), ends, False, device
        if count[device] > 1:
            raise Stop(f"{device}: give a capacitor one place")
        return None, {"t": nets[0], "b": nets[1]}, False, device

    rows = []
    for entry in ROWS:
        if entry[0] != "row":
            continue
        _, name, items, directions, options = entry
        devices_here = [item_key(i) for i in items if item_key(i) not in ("tap", "dummy", "gap")]
        kinds = {flat[d][0] for d in devices_here}
        mos = kinds & {"nmos", "pmos"}
        if len(mos) > 1:
            raise Stop(f"row {name} mixes nmos and pmos")
        kind = mos.pop() if mos else "passive"
        placed = []
        for n, item in enumerate(items):
            later = [item_key(i) for i in items[n + 1:] + items[:n][::-1]]
            neighbours = [i for i in later if i in flat and flat[i][0] in ("nmos", "pmos")]
            unit, nets, rail, device = unit_for(item, directions, options, kind, neighbours)
            if unit is None:
                edges = {role: ("up" if channel_side(name, route(directions, device, role, nets[role], options)) > 0 else "down")
                         for role in ("t", "b")}
                size = flat[device][2]
                unit = cap_unit(size["w"], size["l"], edges)
            placed.append((unit, nets, rail, device))
        rows.append((name, placed, directions, options))
    return rows


def route(directions, device, role, net, options):
    """The channels that a role's stubs go to."""
    own = directions.get(device, {}) if isinstance(directions.get(device), dict) else {}
    where = own.get(role) or options.get("by_net", {}).get(net) or directions.get(role)
    if where is None:
        raise Stop(f"{device}: no channel for its role {role}")
    return where if isinstance(where, list) else [where]


def channel_side(row, channels):
    order = [entry[1] for entry in ROWS]
    here = order.index(row)
    sides = {1 if order.index(c) > here else -1 for c in channels}
    if len(sides) != 1:
        raise Stop(f"row {row}: a capacitor's plate goes to one channel, above or below")
    return sides.pop()


def cover_units(flat):
    placed = []
    for channel, side, items in COVERS:
        units = []
        for item in items:
            if item_key(item) == "gap":
                units.append((gap_unit(item[1]), {}, "gap"))
                continue
            _, nets, size = flat[item]
            edge = "down" if side == "up" else "up"
            units.append((cap_unit(size["w"], size["l"], {"t": edge, "b": edge}), {"t": nets[0], "b": nets[1]}, item))
        placed.append((channel, side, units))
    return placed


def transform(strap, trans):
    """A strap in the top cell's frame."""
    kind, x1, x2, y1, y2 = strap
    if kind == "m5":
        a = trans * db.DPoint(x1, y1)
        b = trans * db.DPoint(x2, y1)
        way = (trans * db.DPoint(0, y2)).y - (trans * db.DPoint(0, 0)).y
        return kind, min(a.x, b.x), max(a.x, b.x), a.y, 1 if way > 0 else -1
    b = db.DBox(x1, y1, x2, y2).transformed(trans)
    return kind, b.left, b.right, b.bottom, b.top


def row_width(units):
    return sum(u.box.width() for u in units) + sum(max(u.gap, p.gap) for u, p in zip(units[1:], units))


def orientation(unit, device, rail, options, kinds):
    """The unit's own transformation before it is put in place: turned, flipped, or not."""
    trans = db.DTrans()
    if device in options.get("turn", ()):
        trans = db.DTrans(db.DTrans.R270)
    mos = rail or kinds.get(device) in ("nmos", "pmos")
    if (mos and options.get("gate") == "down") or device in options.get("flip", ()):
        trans = db.DTrans(db.DTrans.M0) * trans
    return trans


def place(rows, covers, kinds):
    """Stacks the rows and channels and lays the covers. Returns the top cell, the terminals
    [(net, strap, channels, where, near)], each channel's y range and the rows' half width."""
    top = ly.create_cell(TOP)
    terminals, channels, y, half = [], {}, 0.0, 0.0
    built = {name: (placed, directions, options) for name, placed, directions, options in rows}
    for entry in ROWS:
        kind, name = entry[:2]
        if kind == "channel":
            height = channel_height(name)
            channels[name] = (y, y + height)
            y += height
            continue
        placed, directions, options = built[name]
        shapes = [unit.box.transformed(orientation(unit, device, rail, options, kinds)) if unit.cell else unit.box
                  for unit, nets, rail, device in placed]
        # x of each item, the row centred, or the axis item on the axis
        lefts, x = [], 0.0
        for n, ((unit, *_), shape) in enumerate(zip(placed, shapes)):
            if n:
                x += max(unit.gap, placed[n - 1][0].gap)
            lefts.append(x)
            x += shape.width()
        if "axis" in options:
            centre = lefts[options["axis"]] + shapes[options["axis"]].width() / 2
        else:
            centre = x / 2
        lefts = [left - centre for left in lefts]
        real = [s for s, (u, *_) in zip(shapes, placed) if u.cell is not None]
        span = max(s.height() for s in real)
        runs, run = [], None
        for (unit, nets, rail, device), shape, left in zip(placed, shapes, lefts):
            if unit.cell is None:
                continue
            own = orientation(unit, device, rail, options, kinds)
            if left + shape.width() / 2 > 1e-6:
                own = db.DTrans(db.DTrans.M90) * own
                shape = unit.box.transformed(own)
            dy = y + span - shape.top if options.get("align") == "top" else y - shape.bottom
            trans = db.DTrans(snap(left - shape.left), snap(dy)) * own
            top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
            placed_box = unit.box.transformed(trans)
            if not unit.cell.name.startswith("cmim"):
                half = max(half, abs(placed_box.left), abs(placed_box.right))
            for role, straps in unit.straps.items():
                if role not in nets:
                    continue
                if rail:
                    where = directions["rail"] if isinstance(directions["rail"], list) else [directions["rail"]]
                else:
                    where = route(directions, device, role, nets[role], options)
                prefer = None if rail else "near" if role in options.get("near", ()) else options.get("at", {}).get(role)
                if isinstance(prefer, float) and left + shape.width() / 2 > 1e-6:
                    prefer = 1.0 - prefer
                for strap in straps:
                    terminals.append((nets[role], transform(strap, trans), where, f"{name}/{device}/{role}", prefer))
            if unit.cell.name.startswith("pmos") or unit.cell.name == "ntap1":
                run = placed_box if run is None else run + placed_box
            elif run is not None and not unit.cell.name.startswith(("nmos", "ptap")):
                runs.append(run)
                run = None
        if run is not None:
            runs.append(run)
        # one nwell over each run of pmos units and their ties
        for area in runs:
            box(top, "nwell", area.left - NWELL_MARGIN, area.bottom - NWELL_MARGIN, area.right + NWELL_MARGIN,
                area.top + NWELL_MARGIN)
        y += span
    # the capacitors laid over the rows; those hung from the top channel clear those that rise from
    # lower channels, which sets where the top channel lies, and those that rise from it lie above all
    rising = [(channels[channel][1] + 0.4 + max(u.box.height() for u, *_ in units if u.cell))
              for channel, side, units in covers if side == "up" and channel != "top"]
    hanging = [max(u.box.height() for u, *_ in units if u.cell) for channel, side, units in covers
               if side == "down" and channel == "top"]
    start = max([y] + [r + 1.2 + h + 0.4 for r in rising for h in hanging])
    channels["top"] = (start, start + channel_height("top"))
    for channel, side, units in covers:
        c1, c2 = channels[channel]
        x = -row_width([u for u, *_ in units]) / 2
        for n, (unit, nets, device) in enumerate(units):
            if n:
                x += max(unit.gap, units[n - 1][0].gap)
            if unit.cell is None:
                x += unit.box.width()
                continue
            own = db.DTrans(db.DTrans.M90) if x + unit.box.width() / 2 > 1e-6 else db.DTrans()
            shape = unit.box.transformed(own)
            dy = c2 + 0.4 - shape.bottom if side == "up" else c1 - 0.4 - shape.top
            trans = db.DTrans(snap(x - shape.left), snap(dy)) * own
            top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
            for role, straps in unit.straps.items():
                for strap in straps:
                    terminals.append((nets[role], transform(strap, trans), [channel], f"cover/{device}/{role}", None))
            x += shape.width()
    return top, terminals, channels, half


def channel_height(name):
    if name not in CHANNELS:
        raise Stop(f"CHANNELS has no entry for the channel {name}")
    return layout_tracks(name, 0.0)[1]


def layout_tracks(name, y0):
    """The channel's tracks from y0 up: ({net: (y1, y2)}, height). A number between two tracks
    is the space between them, in place of LANE_SPACE."""
    spots, y, space = {}, y0 + CHANNEL_MARGIN, None
    for entry in CHANNELS[name]:
        if isinstance(entry, (int, float)):
            space = entry
            continue
        if spots:
            y += LANE_SPACE if space is None else space
        space = None
        width = max(SUPPLY_LANE if base(net) in RAILS.values() else LANE for net in entry.split())
        for net in entry.split():
            spots[net] = (y, y + width)
        y += width
    return spots, y + CHANNEL_MARGIN - y0


def base(net):
    """VSS2 is a second VSS track of a channel."""
    return re.sub(r"\d+$", "", net) if net.rstrip("0123456789") in RAILS.values() else net


def track_of(channels):
    """{(net, channel): (y1, y2)}; a rail may hold several tracks of a channel, told apart by a digit."""
    spots = {}
    for name in CHANNELS:
        if name not in channels:
            raise Stop(f"CHANNELS names {name}, which ROWS lacks")
        for net, place in layout_tracks(name, channels[name][0])[0].items():
            spots[net, name] = place
    return spots


def twin(net):
    if net[-1:] not in ("P", "N"):
        return None
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]]


# wiring

def wire(top, terminals, channels, half, ports):
    """Stubs, lanes, risers and labels. Returns every lane as {(net, channel): (x1, x2, y1, y2)}."""
    spots = track_of(channels)
    m3 = []  # (x1, x2, y1, y2, net) of every Metal3 line, to keep the stubs apart
    lanes = {}  # (lane, channel): [x1, x2, track]
    order = [entry[1] for entry in ROWS]

    def free(x1, x2, y1, y2, net):
        """No other Metal3 within the spacing; the net's own may lie exactly in line."""
        return not any(a - STUB_SPACE < x2 and b + STUB_SPACE > x1 and c - STUB_SPACE < y2 and d + STUB_SPACE > y1
                       and not (other == net and abs(a - x1) < 1e-6 and abs(b - x2) < 1e-6) for a, b, c, d, other in m3)

    def track(net, channel, where):
        for key in [net] + [f"{net}{n}" for n in range(2, 5)]:
            if (key, channel) in spots:
                return key, spots[key, channel]
        raise Stop(f"{where}: {net} needs a track in channel {channel}: add it to CHANNELS['{channel}']")

    pieces = []

    def extend(net, key, channel, x1, x2):
        pieces.append((net, key, channel, x1, x2))

    # risers: where they run, reserved before the stubs
    risers = []
    edge = {"L": [n for n in EDGE_ORDER if "L" in RISERS.get(n, [])], "R": [n for n in EDGE_ORDER if "R" in RISERS.get(n, [])]}
    for net, places in RISERS.items():
        held = [c for c in CHANNELS if any(base(k) == net for t in CHANNELS[c] if isinstance(t, str) for k in t.split())]
        if len(held) < 2:
            raise Stop(f"RISERS['{net}'] joins fewer than two channels")
        for where in places:
            if where in ("L", "R"):
                x = (-1 if where == "L" else 1) * (half + EDGE + edge[where].index(net) * EDGE_PITCH)
            else:
                x = where
            ys = [spots[k, c] for c in held for k in [net, f"{net}2"] if (k, c) in spots]
            risers.append((net, snap(x), min(y for y, _ in ys), max(y for _, y in ys), where))
            m3.append((snap(x) - 0.25, snap(x) + 0.25, min(y for y, _ in ys), max(y for _, y in ys), net))

    # stubs, those with the least room first, then the long ones
    def reach(terminal):
        net, strap, where, _, _ = terminal
        return strap[0] == "m5", round(strap[2] - strap[1], 1), -max(abs(sum(channels[c]) / 2 - strap[3]) for c in where)

    for net, strap, where, label, near in sorted(terminals, key=reach):
        kind, x1, x2, y1, y2 = strap
        for channel in where:
            if channel not in channels:
                raise Stop(f"{label}: no channel {channel}")
            key, (t1, t2) = track(net, channel, label)
            if kind == "m5":  # a capacitor's tab runs on to its lane, which may lie beside its island
                plate = y1 - y2 * (1.4 if "/t" in label[-2:] else 0.0)
                ya, yb = min(y1, t1 - 0.2), max(y1, t2 + 0.2)
                if (y2 > 0 and ya < plate + (0.4 if "/t" in label[-2:] else 0.0)) or \
                        (y2 < 0 and yb > plate - (0.4 if "/t" in label[-2:] else 0.0)):
                    raise Stop(f"{label}: its lane in {channel} lies too near the plate, or beyond it")
                box(top, "m5", x1, ya, x2, yb)
                vias(top, "via4", x1, t1, x2, t2)
                extend(net, key, channel, x1, x2)
                continue
            up = t1 > y2
            ya, yb = (y1, t2) if up else (t1, y2)
            lo, hi = x1 + STUB / 2, x2 - STUB / 2
            if hi < lo:
                lo = hi = (x1 + x2) / 2
            if near == "near":
                targets = [lo if abs(lo) < abs(hi) else hi]
            elif near is not None:
                targets = [lo + near * (hi - lo)]
            elif hi - lo < 1.0:
                targets = [lo]
            else:
                count = max(1, round((x2 - x1) / 10.0))
                targets = [x1 + (i + 0.5) * (x2 - x1) / count for i in range(count)]
            for target in targets:
                found = None
                for step in range(int((hi - lo) / GRID) + 2):
                    for x in (target + step * GRID, target - step * GRID):
                        x = snap(min(max(x, lo), hi))
                        if free(x - STUB / 2, x + STUB / 2, ya, yb, net):
                            found = x
                            break
                    if found is not None:
                        break
                if found is None:
                    near_by = sorted({o for a, b, c, d, o in m3 if o != net and a < hi + 0.6 and b > lo - 0.6
                                      and c < yb and d > ya})
                    raise Stop(f"{label}: no free place on Metal3 for a stub to {net} in channel {channel} "
                               f"at x {lo:.2f} to {hi:.2f}, beside {', '.join(near_by)}")
                x = found
                p1, p2 = (y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25
                if kind == "m1":  # a pad of the least Metal2 area
                    vias(top, "via1", x - STUB / 2, max(y1, p1), x + STUB / 2, min(y2, p2))
                    box(top, "m2", x - STUB / 2, p1, x + STUB / 2, p2)
                vias(top, "via2", x - STUB / 2, max(y1, p1), x + STUB / 2, min(y2, p2))
                box(top, "m3", x - STUB / 2, ya, x + STUB / 2, yb)
                vias(top, "via3", x - STUB / 2, t1, x + STUB / 2, t2)
                m3.append((x - STUB / 2, x + STUB / 2, ya, yb, net))
                extend(net, key, channel, x - STUB / 2, x + STUB / 2)

    # a net in SPLIT keeps a lane on each side, unless something near the axis joins them
    central = {(key, channel) for net, key, channel, x1, x2 in pieces if net in SPLIT and min(abs(x1), abs(x2)) < 6.0}
    for net, key, channel, x1, x2 in pieces:
        if net in SPLIT and (key, channel) not in central:
            name = f"{key}<" if (x1 + x2) / 2 <= 0 else f"{key}>"
        else:
            name = key
        span = lanes.setdefault((name, channel), [x1, x2, key])
        span[0], span[1] = min(span[0], x1), max(span[1], x2)

    # twins span alike, so that their lanes load them alike
    for (name, channel), span in lanes.items():
        other = lanes.get((twin(name), channel)) if twin(name) else None
        if other:
            span[0], span[1] = min(span[0], -other[1]), max(span[1], -other[0])

    # risers join their lanes
    for net, x, y1, y2, where in risers:
        joined = 0
        for (name, channel), span in lanes.items():
            if base(span[2]) != net or (name.endswith("<") and where == "R") or (name.endswith(">") and where == "L"):
                continue
            if net in SPLIT and where not in ("L", "R"):
                raise Stop(f"RISERS['{net}']: a net in SPLIT rises at the edges")
            t1, t2 = spots[span[2], channel]
            span[0], span[1] = min(span[0], x - 0.25), max(span[1], x + 0.25)
            vias(top, "via3", x - 0.25, t1, x + 0.25, t2)
            joined += 1
        if joined < 2:
            raise Stop(f"the riser of {net} at {where} joins {joined} lane")
        box(top, "m3", x - 0.25, y1, x + 0.25, y2)

    # lanes, and no two nets on one track where they meet
    drawn, shapes = [], {}
    for (name, channel), (x1, x2, key) in lanes.items():
        t1, t2 = spots[key, channel]
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        for a, b, c, other in drawn:
            if other != base(key) and c == t1 and a - 0.5 < x2 and b + 0.5 > x1:
                raise Stop(f"channel {channel}: the lanes of {other} and {base(key)} meet on one track")
        drawn.append((x1, x2, t1, base(key)))
        box(top, "m4", x1, t1, x2, t2)
        shapes[name, channel] = (x1, x2, t1, t2)

    # every net that reaches several channels must be joined there
    for net in {base(k) for k, _ in lanes}:
        mine = [c for (k, c) in lanes if base(lanes[k, c][2]) == net]
        if len(set(mine)) > 1 and net not in RISERS and not bridged(net, terminals, set(mine)):
            raise Stop(f"{net} has lanes in channels {', '.join(sorted(set(mine)))} and nothing joins them: add a riser")

    # labels, in the subcircuit's order
    for port in ports:
        found = [(k, c) for (k, c) in shapes if base(lanes[k, c][2]) == port]
        if not found:
            raise Stop(f"the port {port} has no lane")
        key, channel = min(found, key=lambda kc: (order.index(kc[1]) if kc[1] in order else len(order), kc[0]))
        x1, x2, t1, t2 = shapes[key, channel]
        top.shapes(ly.layer(*LABEL)).insert(db.DText(port, db.DTrans(snap((x1 + x2) / 2), snap((t1 + t2) / 2))))
    return shapes


def bridged(net, terminals, wanted):
    """Whether the terminals of net that reach several channels join all of them."""
    groups = [set(where) for n, _, where, _, _ in terminals if n == net]
    joined = set(groups[0]) if groups else set()
    grew = True
    while grew:
        grew = False
        for group in groups:
            if group & joined and not group <= joined:
                joined |= group
                grew = True
    return wanted <= joined


def main():
    if LIB is None:
        raise Stop("no library SG13_dev: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    flat, ports = devices()
    kinds = {name: kind for name, (kind, _, _) in flat.items()}
    rows = build_rows(flat)
    covers = cover_units(flat)
    top, terminals, channels, half = place(rows, covers, kinds)
    wire(top, terminals, channels, half, ports)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    ly.write(str(OUT), options)
    b = top.dbbox()
    print(f"core: {len(flat)} devices, {b.width():.2f} x {b.height():.2f} um = {b.area():.0f} um2 -> {OUT.relative_to(ROOT)}",
          flush=True)


try:
    main()
except Stop as error:  # KLayout drops the message of a SystemExit, and its status
    print(f"layout/core.py: {error}", file=sys.stderr, flush=True)
    sys.exit(1)
