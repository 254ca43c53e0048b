"""si_cell layout: the switched-current memory cell, drawn with the kit's SG13_dev PCells.

Run from the repository root (the Makefile does):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/si_cell.gds -r blocks/si_cell/layout.py
(-rd netlist=FILE reads the sizes from FILE instead.)
It reads the device sizes from blocks/si_cell/si_cell.spice, the layer numbers by name from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp, and writes the GDS named by 'out'.

Floorplan (bottom to top; every row reads left to right; a transistor goes to the NMOS or the
PMOS row by its model in the netlist, in the order of the groups below):

    TopMetal2        : vss shield over all of g's TopMetal1, tied down through a TopMetal1 vss island
    TopMetal1/Metal5 : XCM (Miller capacitor) | g pad | XCH (hold capacitor), over the devices; every
                       other Metal5 is one vss plane, so g's TopMetal1 sees no wire below but its own
    ------------------------------------------------------------------------------------------
    channel P-gates  : Metal2 tracks for the PMOS gates
    PMOS row         : XMMT XMML | bias and J (XMPB XMP1 x4 XMP2 x4 XMPC XMPN) | XMAL | XSINP XSOUTP
    channel P-sd     : Metal2 tracks for the PMOS sources and drains
    ntap strip       : vdd (Metal2 rail), bottom edge of the one NWell
    channel N-gates  : Metal2 tracks for the NMOS gates
    NMOS row         : XMMC XMM1 | XMD XM1 XM1 XMD | XS1 |g| XS1D | XMB0 XMB0C XMB1C XMB1 XMB2 XMBN | XM2 XMA | XSINN XSOUTN
    channel N-sd     : Metal2 tracks for the NMOS sources and drains
    ptap strip       : vss (Metal2 rail), the one substrate tie net

Every source, drain and gate drops a Metal1 stub onto its net's Metal2 track in the channel next
to its row; nets that meet in more than one channel (or at a capacitor) run a vertical Metal3
spine; the Miller capacitor's plate reaches its spine through a short Metal4 strap.  The memory
M1 and its dummy MD form one common-centroid row (MD, M1, M1, MD, same orientation); S1 and its
dummy S1D stand mirror-symmetric about the Metal3 spine of the g net, which runs between them
straight up to the g pad (Via3, Via4, Metal5, TopVia1) under the TopMetal1 bridge of the two
capacitors.  The devices on g (XMM1, M1, S1, S1D) stand together at the left end of the NMOS row,
away from the transmission gates and from out; no other net's spine crosses them; in the N-gates
channel the S1 and S1D gate tracks sit nearest the row, g's track next, spanning both of them
alike, and a vss track outside it; in the N-sd channel g's track is nearest the row with a vss
track below it.  NMOS wider than 4 um are drawn folded (ng fingers of at most 4 um).
Ports are labelled last, as Metal2 text over a Metal2 pin box.
"""
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

# the project's own modules, from the repository root (KLayout's Python starts in no particular folder)
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from hoard_bias import units  # noqa: E402
from hoard_bias.errors import HoardError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Files and the names the floorplan is keyed on
# ------------------------------------------------------------------------------------------------
CELL = "si_cell"
NETLIST = "blocks/si_cell/si_cell.spice"
LIB = "SG13_dev"
LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"   # under $PDK_ROOT

NMOS_MODEL, PMOS_MODEL, MIM_MODEL = "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"

# device groups (netlist names); one function below draws each group, in this row order
MILLER_N = ["XMMC", "XMM1"]                 # Miller amplifier A2: its clamp, its input (gate on g)
MILLER_P = ["XMMT", "XMML"]                 # Miller amplifier A2: its switch and its load
MEMORY, DUMMY = "XM1", "XMD"                # memory transistor and its dummy, common centroid
GATE_SWITCH, GATE_DUMMY = "XS1", "XS1D"     # S1 and its half-width dummy, mirror pair about g
BIAS_N = ["XMB0", "XMB0C", "XMB1C", "XMB1", "XMB2", "XMBN"]  # ibias mirror, its cascodes and their bias diode; XMB0 (source vss) beside S1D
BIAS_P = ["XMPB", "XMP1", "XMP2", "XMPC", "XMPN"]   # bias diodes, the cascoded source J, the cascode bias leg
CASCODE_AMP_N = ["XM2", "XMA"]              # cascode M2 and the regulating amplifier A1
AMP_P = ["XMAL"]                            # load of A1
SWITCH_N = ["XSINN", "XSOUTN"]              # input and output transmission gates, one half
SWITCH_P = ["XSINP", "XSOUTP"]              # input and output transmission gates, other half
HOLD_CAP, MILLER_CAP = "XCH", "XCM"

# ------------------------------------------------------------------------------------------------
# Process numbers (IHP SG13G2 layout rules, nm) and the floorplan's own parameters (nm)
# ------------------------------------------------------------------------------------------------
GRID = 5                      # kit grid
CNT, CNT_ACT, CNT_POLY = 160, 70, 70
CNT_SPACE = 180
M1_W = 160                    # M1.a
V1, V1_ENC, V1_END = 190, 10, 50
VN, VN_END = 190, 50          # Via2..Via4 size, metal end cap
TV1, TV1_M5, TV1_TM1 = 420, 100, 420
TV2, TV2_ENC = 900, 500       # TopVia2 (TV2.a), TopMetal1 and TopMetal2 enclosure (TV2.c, TV2.d)
MIM_M5 = 600                  # Metal5 plate around the MIM (MIM.c), as the cmim PCell draws it
TM1_W = 1640                  # TM1.a, and TM1.b space
TM2_W = 2000                  # TM2.a
M5_SPACE = 300                # the vss Metal5 plane to any other Metal5 (Mn.b 0.21, Mn.e 0.24)
NW_ENC_NTAP = 300             # NWell around the ntap strip (NW.e 0.24)
PSD_ENC_PTAP = 100            # pSD around the ptap strip (pSD.c1 0.03)
N_FINGER_W = 4000             # widest NMOS finger drawn; wider NMOS are folded

DEV_GAP = 500                 # Activ to Activ between neighbours in a row
ROW_EDGE = 600                # first Activ from the cell's left edge (NWell 0.31 + pSD 0.18)
TAP_H = 500                   # tap strip height (Activ, Metal1, Metal2 rail)
TAP_EDGE = 300                # strip ends from the cell's edges
TAP_PITCH = 400               # contacts along a strip
RAIL_VIA_PITCH = 1000         # Via1 along a rail
TRACK_W = 260                 # Metal2 track
TRACK_PITCH = 500
TRACK_EXT = 200               # track beyond its outermost via centre
TRACK_SPACE = 300             # between two nets' pieces on one track
TRACK_MIN = 800               # shortest track piece (Mn.d area)
TRACK_TO_RAIL = 400           # outer track centre to a rail's edge (Mn.e, wide rail)
ROW_TO_TRACK = 450            # row's Activ edge to the first S/D track centre
GATE_TO_TRACK = 400           # highest gate pad to the first gate track centre
PAD_ABOVE_ACTIV = 180         # gate poly pad starts this far above the Activ
POLY_PAD = 300                # gate contact pad (Cont + 2 x Cnt.d)
SPINE_W = 260                 # Metal3 spine
SPINE_PITCH = 520
SPINE_KEEPOUT = 600           # other nets' spines stay this far outside g's devices
SHIELD_EXT = 300              # a vss shield track beyond the g track it guards
STRAP_W = 260                 # Metal4 strap
STRAP_INSET = 1000            # a strap's Via4 inside the MIM's edge
STRAP_MIN = 600               # shortest Metal4 strap (M4.d area 0.144 um2)
G_PAD_W, G_PAD_H = 620, 1800  # Metal5 pad that takes g up to TopMetal1
ISLAND = 2200                 # TopMetal1 vss island that ties the TopMetal2 shield down
TOP_EDGE = 400                # NWell beyond the last PMOS gate track

# layers by the kit's names (sg13g2.lyp), looked up at run time
LAYER_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "pSD": "pSD.drawing", "NWell": "NWell.drawing", "Substrate": "Substrate.drawing",
    "Metal1": "Metal1.drawing", "Via1": "Via1.drawing", "Metal2": "Metal2.drawing",
    "Via2": "Via2.drawing", "Metal3": "Metal3.drawing", "Via3": "Via3.drawing",
    "Metal4": "Metal4.drawing", "Via4": "Via4.drawing", "Metal5": "Metal5.drawing",
    "TopVia1": "TopVia1.drawing", "TopMetal1": "TopMetal1.drawing", "TopVia2": "TopVia2.drawing",
    "TopMetal2": "TopMetal2.drawing", "MIM": "MIM.drawing",
    "Metal2.pin": "Metal2.pin", "Metal2.text": "Metal2.text",
}


def fail(msg):
    sys.stderr.write(f"layout.py: {msg}\n")
    sys.exit(1)


def snap(v):
    return int(round(v / GRID)) * GRID


# ------------------------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------------------------
def si(text):
    """A SPICE number of the netlist ('2u', '130n', '2e-6') in SI units, read by the project's one number
    reader (hoard_bias/units.py, its SPICE grammar: 'M' is milli, 'meg' mega); a number it can't read stops the
    layout."""
    try:
        return units.spice(text, f"{NETLIST}: the number")
    except HoardError as e:
        fail(str(e))


def read_netlist(path, cell):
    if not os.path.exists(path):
        fail(f"no netlist {path}")
    lines = []
    for raw in open(path):
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, devices, inside = None, {}, False
    for s in lines:
        tok = s.replace("=", " = ").split()
        # re-join key = value
        words, i = [], 0
        while i < len(tok):
            if i + 2 < len(tok) and tok[i + 1] == "=":
                words.append(tok[i] + "=" + tok[i + 2])
                i += 3
            else:
                words.append(tok[i])
                i += 1
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = [w for w in words[2:] if "=" not in w]
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            pos = [w for w in words[1:] if "=" not in w]
            par = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            devices[words[0].upper()] = {"name": words[0].upper(), "model": pos[-1].lower(),
                                         "nets": pos[:-1], **par}
    if ports is None:
        fail(f"{path} has no .subckt {cell}")
    return ports, devices


def check_netlist():
    """The netlist's devices against the floorplan's groups; sets PORTS, DEVICES, SUB_NET, WELL_NET."""
    global PORTS, DEVICES, SUB_NET, WELL_NET
    PORTS, DEVICES = read_netlist(NETLIST, CELL)
    expected = (BIAS_N + [MEMORY, DUMMY] + CASCODE_AMP_N + SWITCH_N + MILLER_N + BIAS_P + AMP_P
                + SWITCH_P + [GATE_SWITCH, GATE_DUMMY] + MILLER_P + [HOLD_CAP, MILLER_CAP])
    missing = [n for n in expected if n not in DEVICES]
    if missing:
        fail(f"{NETLIST} (.subckt {CELL}) lacks device {', '.join(missing)}, which the floorplan places")
    extra = [n for n in DEVICES if n not in expected]
    if extra:
        fail(f"{NETLIST} (.subckt {CELL}) has device {', '.join(extra)}, which the floorplan does not place")
    for d in DEVICES.values():
        want = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}.get(d["model"])
        if want is None or len(d["nets"]) != want:
            fail(f"{d['name']}: model {d['model']} with {len(d['nets'])} nets is not drawn here")
    sub = {d["nets"][3] for d in DEVICES.values() if d["model"] == NMOS_MODEL}
    well = {d["nets"][3] for d in DEVICES.values() if d["model"] == PMOS_MODEL}
    if len(sub) != 1 or len(well) != 1:
        fail(f"NMOS bulks {sorted(sub)} / PMOS bulks {sorted(well)}: one substrate and one well net expected")
    SUB_NET, WELL_NET = sub.pop(), well.pop()


def mult(name):
    return int(round(si(DEVICES[name].get("m", "1"))))


def um_str(value_si):
    return f"{value_si * 1e6:.4g}u"


# ------------------------------------------------------------------------------------------------
# Layout, layers and the kit's PCells
# ------------------------------------------------------------------------------------------------
def tech_layers():
    """(layer, datatype) of each name in LAYER_NAMES, from the kit's layer properties file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set; the layers are read from $PDK_ROOT/" + LYP)
    path = os.path.join(root, LYP)
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as e:
        fail(f"cannot read the kit's layer properties {path}: {e}")
    found = {}
    for prop in tree.iter("properties"):
        name, src = prop.findtext("name"), prop.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", src or "")
        if name and m:
            found.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    missing = [kit for kit in LAYER_NAMES.values() if kit not in found]
    if missing:
        fail(f"layer {', '.join(missing)} not found in {path}")
    return {ours: found[kit] for ours, kit in LAYER_NAMES.items()}


def new_layout():
    global LY, TOP, LI
    LY = db.Layout()
    LY.dbu = 0.001
    LY.technology_name = "sg13g2"
    TOP = LY.create_cell(CELL)
    LI = {name: LY.layer(*ld) for name, ld in tech_layers().items()}


def box(layer, x0, y0, x1, y1):
    TOP.shapes(LI[layer]).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                        snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def pcell(name, params):
    cell = LY.create_cell(name, LIB, params)
    if cell is None:
        fail(f"PCell {name} not found in library {LIB} (is KLAYOUT_PATH the kit's klayout folder?)")
    return cell


def unique_boxes(cell, layer):
    seen = []
    for s in cell.shapes(LI[layer]).each():
        b = s.bbox()
        if b not in seen:
            seen.append(b)
    return seen


class Mos:
    """One drawn transistor (one of the m parallel devices of a netlist line)."""

    def __init__(self, name, index=None, mirror=False):
        spec = DEVICES[name]
        self.name = name if index is None else f"{name}.{index}"
        self.spec, self.mirror = spec, mirror
        self.pmos = spec["model"] == PMOS_MODEL
        ng = int(si(spec.get("ng", "1")))
        if not self.pmos:   # fold: fingers of at most N_FINGER_W
            ng = max(ng, math.ceil(round(si(spec["w"]) * 1e9) / N_FINGER_W))
        self.cell = pcell("pmos" if self.pmos else "nmos", {
            "model": spec["model"], "w": um_str(si(spec["w"])), "l": um_str(si(spec["l"])),
            "ng": str(ng), "m": "1"})
        d, g, s, _b = spec["nets"]
        self.orient = db.Trans.M90 if mirror else db.Trans.R0
        act = self.cell.bbox_per_layer(LI["Activ"]).transformed(self.orient)
        self.width, self.height = act.width(), act.height()
        self._act0 = act
        # source/drain columns of the PCell, left to right: S D S D ...
        cols = sorted(unique_boxes(self.cell, "Metal1"), key=lambda b: b.center().x)
        self._cols = [(s if i % 2 == 0 else d, b) for i, b in enumerate(cols)]
        self._gates = [(g, b) for b in unique_boxes(self.cell, "GatPoly")]
        self.trans = None
        self.lift = 0       # Activ bottom above the row's

    def place(self, x, y):
        """Activ's lower left corner at (x, y + lift)."""
        self.trans = db.Trans(snap(x) - self._act0.left, snap(y + self.lift) - self._act0.bottom) * self.orient
        TOP.insert(db.CellInstArray(self.cell.cell_index(), self.trans))

    @property
    def activ(self):
        return self.cell.bbox_per_layer(LI["Activ"]).transformed(self.trans)

    def columns(self):
        return [(net, b.transformed(self.trans)) for net, b in self._cols]

    def gates(self):
        return [(net, b.transformed(self.trans)) for net, b in self._gates]

    def box_on(self, layer):
        return self.cell.bbox_per_layer(LI[layer]).transformed(self.trans)


# ------------------------------------------------------------------------------------------------
# Device groups: each returns its transistors in row order (left to right); a transistor goes to
# the NMOS or the PMOS row by its model, so a group may feed both rows
# ------------------------------------------------------------------------------------------------
def parallel(name, mirror=False):
    m = mult(name)
    return [Mos(name, i if m > 1 else None, mirror) for i in range(m)]


def faces(name, net, side):
    """Mirror flag that puts the device's column on net at its left or right side."""
    d, _g, s, _b = DEVICES[name]["nets"]
    if net not in (d, s):
        return False
    # unmirrored, the PCell's left column is the source
    return (s == net) != (side == "left")


class MirrorPair:
    """S1 and its dummy S1D about a vertical axis: the g net's Metal3 spine."""

    def __init__(self, left, right):
        self.left, self.right = left, right
        self.pmos = left.pmos
        if left.pmos != right.pmos:
            fail(f"{left.name} and {right.name} differ in type; the mirror pair shares one row")
        # Activ tops level, so both gate pads and gate stubs are alike
        top = max(left.height, right.height)
        left.lift, right.lift = top - left.height, top - right.height


def gate_cell():
    """The devices on g together: A2 (clamp, then XMM1 with its drain m facing the clamp's), the
    common-centroid row MD M1 M1 MD, S1 (its g column facing the axis) and S1D; A2's PMOS."""
    for n in (GATE_SWITCH, GATE_DUMMY):
        if mult(n) != 1:
            fail(f"{n} has m={mult(n)}: the S1/S1D mirror pair is drawn for m=1")
    g = DEVICES[GATE_DUMMY]["nets"][0]
    s1 = DEVICES[GATE_SWITCH]["nets"]
    if g not in (s1[0], s1[2]):
        fail(f"{GATE_SWITCH} does not touch {GATE_DUMMY}'s net {g}")
    m1, md = parallel(MEMORY), parallel(DUMMY)
    if len(m1) % 2 or len(md) % 2:
        fail(f"{MEMORY} m={len(m1)} and {DUMMY} m={len(md)} must be even for the common-centroid row")
    if DEVICES[MEMORY]["model"] != DEVICES[DUMMY]["model"]:
        fail(f"{MEMORY} and {DUMMY} must have the same model for the common-centroid row")
    clamp, amp = MILLER_N
    m = DEVICES[amp]["nets"][0]
    out = parallel(clamp, faces(clamp, m, "right")) + parallel(amp, faces(amp, m, "left"))
    out += md[:len(md) // 2] + m1 + md[len(md) // 2:]
    out.append(MirrorPair(Mos(GATE_SWITCH, mirror=faces(GATE_SWITCH, g, "right")), Mos(GATE_DUMMY)))
    return out + [t for n in MILLER_P for t in parallel(n)]


def bias():
    """ibias mirror and its cascodes (NMOS), PMOS bias diodes and the cascoded current source J."""
    return [t for n in BIAS_N + BIAS_P for t in parallel(n)]


def amplifier():
    """Cascode M2, regulating amplifier A1 and its load."""
    return [t for n in CASCODE_AMP_N + AMP_P for t in parallel(n)]


def switches():
    """Transmission gates in and out, far from g (out last, at the row's far end)."""
    return [t for n in SWITCH_N + SWITCH_P for t in parallel(n)]


GROUPS = [gate_cell, bias, amplifier, switches]


def place_row(items, y):
    """Place a row's transistors left to right, Activ bottoms on y; returns the mirror axes."""
    x, axes = ROW_EDGE, []
    for it in items:
        if isinstance(it, MirrorPair):
            it.left.place(x, y)
            x += it.left.width + DEV_GAP
            axes.append(x - DEV_GAP // 2)
            it.right.place(x, y)
            x += it.right.width + DEV_GAP
        else:
            it.place(x, y)
            x += it.width + DEV_GAP
    return axes


def transistors(items):
    out = []
    for it in items:
        out += [it.left, it.right] if isinstance(it, MirrorPair) else [it]
    return out


# ------------------------------------------------------------------------------------------------
# Routing pieces: gate contacts, Metal1 stubs, Metal2 tracks, Metal3 spines, Metal4 straps
# ------------------------------------------------------------------------------------------------
def via1(x, y):
    square("Via1", x, y, V1)
    box("Metal1", x - V1 // 2 - V1_ENC - 5, y - V1 // 2 - V1_END, x + V1 // 2 + V1_ENC + 5, y + V1 // 2 + V1_END)


def via(layer, x, y):
    square(layer, x, y, VN)


def gate_contact(gate_box, activ_top):
    """Poly pad with one contact above the Activ; returns the Metal1 stub's start (x, y)."""
    cx = snap(gate_box.center().x)
    pad_y0 = activ_top + PAD_ABOVE_ACTIV
    pad_y1 = pad_y0 + POLY_PAD
    if gate_box.top < pad_y0:
        box("GatPoly", gate_box.left, gate_box.top - 5, gate_box.right, pad_y0)
    box("GatPoly", min(gate_box.left, cx - POLY_PAD // 2), pad_y0,
        max(gate_box.right, cx + POLY_PAD // 2), pad_y1)
    cy0 = pad_y0 + CNT_POLY
    box("Cont", cx - CNT // 2, cy0, cx + CNT // 2, cy0 + CNT)
    box("Metal1", cx - M1_W // 2, cy0 - V1_END, cx + M1_W // 2, cy0 + CNT + V1_END)
    return cx, cy0 + CNT + V1_END


class Channel:
    """Metal2 tracks beside a row. side -1: below the row (sources, drains); +1: above (gates)."""

    def __init__(self, name, side, rail=None):
        self.name, self.side, self.rail = name, side, rail
        self.pins = []          # (net, x, y where the stub leaves the device)
        self.pieces = {}        # net -> (track index, x0, x1)
        self.ntracks = 0
        self.y0 = None          # centre of track 0 (next to the row)
        self.first = []         # nets given tracks first, in this order, nearest the row first
        self.cover = {}         # net -> (x0, x1) its piece must span as well
        self.taps = []          # x of the rail net's stubs that also land a Via1 on its shield piece
        self.floating = []      # (port, x): a label's own piece, no pin

    def nets(self):
        return {p[0] for p in self.pins if p[0] != self.rail}

    def assign(self, spines):
        spans = {}
        for net, x, _ in self.pins:
            if net != self.rail:
                spans.setdefault(net, []).append(x)
        for net, x in self.floating:
            spans.setdefault(net, []).append(x)
        for net in spans:
            if net in spines:
                spans[net].append(spines[net])
        order = []
        for net, xs in spans.items():
            x0, x1 = min(xs) - TRACK_EXT, max(xs) + TRACK_EXT
            if net in self.cover:
                x0, x1 = min(x0, self.cover[net][0]), max(x1, self.cover[net][1])
            if x1 - x0 < TRACK_MIN:
                c = (x0 + x1) // 2
                x0, x1 = c - TRACK_MIN // 2, c + TRACK_MIN // 2
            order.append((x0, x1, net))
        if self.rail in self.cover:     # a shield piece of the rail net, tapped by its stubs
            x0, x1 = self.cover[self.rail]
            self.taps = [x for net, x, _ in self.pins if net == self.rail and x0 + 200 <= x <= x1 - 200]
            if not self.taps:
                fail(f"{self.name}: the {self.rail} shield over {x0}-{x1} has no {self.rail} stub to tie it")
            order.append((x0, x1, self.rail))
        rank = {n: i for i, n in enumerate(self.first)}
        order.sort(key=lambda o: (rank.get(o[2], len(rank)), o[0]))
        tracks = []
        for x0, x1, net in order:
            for t, used in enumerate(tracks):
                if all(x1 + TRACK_SPACE <= a or b + TRACK_SPACE <= x0 for a, b in used):
                    break
            else:
                t = len(tracks)
                tracks.append([])
            tracks[t].append((x0, x1))
            self.pieces[net] = (t, snap(x0), snap(x1))
        self.ntracks = len(tracks)

    def track_y(self, t):
        return self.y0 + self.side * t * TRACK_PITCH

    def net_y(self, net):
        return self.track_y(self.pieces[net][0])

    def span(self):
        """Height that the tracks take, centre of track 0 to centre of the last."""
        return max(self.ntracks - 1, 0) * TRACK_PITCH


# ------------------------------------------------------------------------------------------------
# Tap strips (drawn with shapes: Activ, pSD, Substrate marker, Cont, Metal1, Via1, Metal2 rail)
# ------------------------------------------------------------------------------------------------
def tap_strip(x0, x1, y0, ptap):
    y1 = y0 + TAP_H
    box("Activ", x0, y0, x1, y1)
    if ptap:
        box("pSD", x0 - PSD_ENC_PTAP, y0 - PSD_ENC_PTAP, x1 + PSD_ENC_PTAP, y1 + PSD_ENC_PTAP)
        box("Substrate", x0, y0, x1, y1)
    cy = y0 + TAP_H // 2
    n = (x1 - x0 - 2 * CNT_ACT - CNT) // TAP_PITCH + 1
    cx0 = x0 + (x1 - x0 - (n - 1) * TAP_PITCH) // 2
    for i in range(n):
        square("Cont", cx0 + i * TAP_PITCH, cy, CNT)
    box("Metal1", x0, y0, x1, y1)
    box("Metal2", x0, y0, x1, y1)
    n = (x1 - x0 - 2 * V1) // RAIL_VIA_PITCH + 1
    vx0 = x0 + (x1 - x0 - (n - 1) * RAIL_VIA_PITCH) // 2
    for i in range(n):
        square("Via1", vx0 + i * RAIL_VIA_PITCH, cy, V1)


# ------------------------------------------------------------------------------------------------
# Miller and hold capacitors (cmim PCells on Metal5/TopMetal1, over the devices), the g pad
# between them, the vss Metal5 plane and the vss TopMetal2 shield
# ------------------------------------------------------------------------------------------------
def mim(name, plate_x0, plate_y0):
    spec = DEVICES[name]
    if mult(name) != 1:
        fail(f"{name} has m={mult(name)}: the capacitors are drawn for m=1")
    cell = pcell("cmim", {"model": spec["model"], "w": um_str(si(spec["w"])), "l": um_str(si(spec["l"]))})
    m5 = cell.bbox_per_layer(LI["Metal5"])
    t = db.Trans(snap(plate_x0) - m5.left, snap(plate_y0) - m5.bottom)
    TOP.insert(db.CellInstArray(cell.cell_index(), t))
    return {"plate": m5.transformed(t), "mim": cell.bbox_per_layer(LI["MIM"]).transformed(t),
            "top": cell.bbox_per_layer(LI["TopMetal1"]).transformed(t),
            "top_net": spec["nets"][0], "bottom_net": spec["nets"][1]}


def capacitors(gx, gy):
    """XCM left of the g pad, XCH right of it; the pad's centre at (gx, gy), on g's spine. Returns
    both capacitors, the pad's Via4 (where g's spine lands) and the pad's Metal5 box."""
    hole = G_PAD_W // 2 + M5_SPACE
    mw = si(DEVICES[MILLER_CAP]["w"]) * 1e9 + 2 * MIM_M5
    cm = mim(MILLER_CAP, gx - hole - mw, 0)
    ch = mim(HOLD_CAP, gx + hole, 0)
    if ch["top_net"] != cm["top_net"]:
        fail(f"{HOLD_CAP} and {MILLER_CAP} top plates ({ch['top_net']}, {cm['top_net']}) differ; "
             "the floorplan joins them on TopMetal1")
    # halfway up g's spine, or as near as the bridge between the top plates allows
    lo = max(ch["top"].bottom, cm["top"].bottom) + 400
    hi = min(ch["top"].top, cm["top"].top) - 400 - G_PAD_H
    py0 = snap(min(max(gy - G_PAD_H // 2, lo), hi))
    pad = db.Box(gx - G_PAD_W // 2, py0, gx + G_PAD_W // 2, py0 + G_PAD_H)
    box("Metal5", pad.left, pad.bottom, pad.right, pad.top)
    tv_y = pad.top - TV1_M5 - TV1 // 2
    square("TopVia1", gx, tv_y, TV1)
    box("TopMetal1", cm["top"].right - TM1_W, tv_y - TV1 // 2 - TV1_TM1 - 400,
        ch["top"].left + TM1_W, tv_y + TV1 // 2 + TV1_TM1 + 400)
    g_via = (gx, pad.bottom + VN // 2 + VN_END + 50)
    return ch, cm, g_via, pad


def vss_plane(cell, ch, cm, pad):
    """Every Metal5 of the cell's box that is not the Miller plate or the g pad (with M5_SPACE
    round them) is vss, joined to XCH's bottom plate."""
    if ch["bottom_net"] != SUB_NET:
        fail(f"{HOLD_CAP}'s bottom plate is {ch['bottom_net']}, not {SUB_NET}: the Metal5 plane is tied to it")
    plane = db.Region(cell)
    plane -= db.Region(cm["plate"]).sized(M5_SPACE)
    plane -= db.Region(pad).sized(M5_SPACE)
    plane += db.Region(ch["plate"])
    plane.merge()
    TOP.shapes(LI["Metal5"]).insert(plane)
    return plane


def vss_shield(ch):
    """A TopMetal2 vss plate over all of g's TopMetal1, tied by TopVia2 to a TopMetal1 island on
    the vss Metal5 plane right of XCH."""
    cell = TOP.bbox()
    g_tm1 = db.Region(TOP.begin_shapes_rec(LI["TopMetal1"])).merged()
    gb = g_tm1.bbox()
    # island right of XCH, on the plane, TM1.b away from g's TopMetal1
    ix0 = gb.right + TM1_W
    iy0 = ch["plate"].center().y - ISLAND // 2
    if ix0 + ISLAND + TM2_W // 2 > cell.right:
        fail("no room right of the hold capacitor for the TopMetal1 vss island of the TopMetal2 shield")
    box("TopMetal1", ix0, iy0, ix0 + ISLAND, iy0 + ISLAND)
    cx, cy = ix0 + ISLAND // 2, iy0 + ISLAND // 2
    for dx in (-TV1, TV1):
        for dy in (-TV1, TV1):
            square("TopVia1", cx + dx, cy + dy, TV1)
    square("TopVia2", cx, cy, TV2)
    m = TV2_ENC
    box("TopMetal2", min(gb.left - m, cell.left), min(gb.bottom - m, iy0 - m),
        max(ix0 + ISLAND + m, gb.right + m), max(gb.top + m, iy0 + ISLAND + m))


# ------------------------------------------------------------------------------------------------
# The floorplan
# ------------------------------------------------------------------------------------------------
def floorplan():
    items = [it for group in GROUPS for it in group()]
    nmos_items = [it for it in items if not it.pmos]
    pmos_items = [it for it in items if it.pmos]
    nmos, pmos = transistors(nmos_items), transistors(pmos_items)

    # --- 1. x: place both rows at y = 0 to learn the pins' x, then the channels and spines
    axes = place_row(nmos_items, 0) + place_row(pmos_items, 0)
    TOP.clear_insts()
    g_net = DEVICES[GATE_DUMMY]["nets"][0]
    axis = axes[0]
    pair = [it for it in nmos_items + pmos_items if isinstance(it, MirrorPair)][0]

    ch = {"nsd": Channel("N-sd", -1, SUB_NET), "ngate": Channel("N-gates", +1),
          "psd": Channel("P-sd", -1, WELL_NET), "pgate": Channel("P-gates", +1)}

    def collect(devs, sd, gate):
        for t in devs:
            for net, b in t.columns():
                ch[sd].pins.append((net, snap(b.center().x), None))
            for net, b in t.gates():
                ch[gate].pins.append((net, snap(b.center().x), None))

    collect(nmos, "nsd", "ngate")
    collect(pmos, "psd", "pgate")

    cap_nets = set()
    for n in (HOLD_CAP, MILLER_CAP):
        cap_nets.update(DEVICES[n]["nets"])
    where = {}
    for key, c in ch.items():
        for net, x, _ in c.pins:
            where.setdefault(net, {"ch": set(), "x": []})
            where[net]["ch"].add(c.rail == net and key + ".rail" or key)
            where[net]["x"].append(x)

    # g's tracks: S1's and S1D's gates nearest the row, g's track over both alike, a vss track
    # outside it; in N-sd g's track nearest the row with a vss shield below it
    s1_gate = [x for net, b in pair.left.gates() for x in [snap(b.center().x)]][0]
    s1d_gate = [x for net, b in pair.right.gates() for x in [snap(b.center().x)]][0]
    reach = max(axis - s1_gate, s1d_gate - axis) + TRACK_MIN // 2 + TRACK_EXT
    ng = ch["ngate"]
    g_x = [x for net, x, _ in ng.pins if net == g_net] + [axis]
    ng.first = [pair.left.spec["nets"][1], pair.right.spec["nets"][1], g_net, SUB_NET]
    ng.cover[g_net] = (min(min(g_x) - TRACK_EXT, axis - reach), max(max(g_x) + TRACK_EXT, axis + reach))
    ng.cover[SUB_NET] = (ng.cover[g_net][0] - SHIELD_EXT, ng.cover[g_net][1] + SHIELD_EXT)
    ns = ch["nsd"]
    ns.first = [g_net, SUB_NET]
    gs_x = [x for net, x, _ in ns.pins if net == g_net] + [axis]
    gs = (min(gs_x) - TRACK_EXT, max(gs_x) + TRACK_EXT)
    taps = [x for net, x, _ in ns.pins if net == SUB_NET]
    near = [x for x in taps if x < gs[0]]
    ns.cover[SUB_NET] = (min(gs[0], max(near) if near else gs[0]) - SHIELD_EXT, gs[1] + SHIELD_EXT)
    # no other net's spine over g's devices
    cell_devs = {MEMORY, DUMMY, GATE_SWITCH, GATE_DUMMY} | set(MILLER_N)
    g_pins = [snap(b.center().x) for t in nmos if t.spec["name"] in cell_devs
              for net, b in t.columns() + t.gates() if net == g_net]
    keep_out = (min(g_pins) - SPINE_KEEPOUT, max(g_pins) + SPINE_KEEPOUT)

    # the cell is as wide as the longer row, or as the two capacitors side by side
    width = max(t.activ.right for t in nmos + pmos) + ROW_EDGE
    hole = G_PAD_W // 2 + M5_SPACE
    cap_right = axis + hole + si(DEVICES[HOLD_CAP]["w"]) * 1e9 + 2 * MIM_M5
    width = snap(max(width, cap_right + TM1_W + ISLAND + TM2_W))
    strip_x0, strip_x1 = TAP_EDGE, width - TAP_EDGE

    # a port that reaches no device (only a fault's layout has one) keeps its label on a Metal2
    # piece of its own in the N-gates channel, joined to nothing, so LVS reports it open
    for port in PORTS:
        if port not in where:
            sys.stderr.write(f"layout.py: warning: port {port} reaches no device; labelled, unconnected\n")
            ng.floating.append((port, snap(width - ROW_EDGE - TRACK_MIN)))
    spine_nets = [n for n, w in where.items() if len(w["ch"]) > 1 or n in cap_nets]
    spines = spine_positions(spine_nets, where, {g_net: axis}, width - ROW_EDGE, keep_out,
                             free={g_net, SUB_NET})
    for c in ch.values():
        c.assign(spines)

    # --- 2. y: strips, channels and rows from the bottom up
    y_ptap = 0
    c = ch["nsd"]
    c.y0 = y_ptap + TAP_H + TRACK_TO_RAIL + c.span()
    y_nrow = c.y0 + ROW_TO_TRACK if c.ntracks else y_ptap + TAP_H + ROW_TO_TRACK
    place_row(nmos_items, y_nrow)
    gate_top_n = gate_contacts(nmos, ch["ngate"])
    c = ch["ngate"]
    c.y0 = gate_top_n + GATE_TO_TRACK
    y_ntap = c.y0 + c.span() + TRACK_TO_RAIL
    c = ch["psd"]
    c.y0 = y_ntap + TAP_H + TRACK_TO_RAIL + c.span()
    y_prow = c.y0 + ROW_TO_TRACK
    place_row(pmos_items, y_prow)
    gate_top_p = gate_contacts(pmos, ch["pgate"])
    c = ch["pgate"]
    c.y0 = gate_top_p + GATE_TO_TRACK
    y_top = c.y0 + c.span() + TOP_EDGE

    # source/drain pins now have their y
    for key, devs in (("nsd", nmos), ("psd", pmos)):
        ch[key].pins = [(net, snap(b.center().x), b.bottom) for t in devs for net, b in t.columns()]

    # --- 3. wells, implants and taps
    tap_strip(strip_x0, strip_x1, y_ptap, ptap=True)
    tap_strip(strip_x0, strip_x1, y_ntap, ptap=False)
    box("NWell", strip_x0 - NW_ENC_NTAP, y_ntap - NW_ENC_NTAP, strip_x1 + NW_ENC_NTAP, y_top)
    psd = db.Box()
    for t in pmos:
        psd += t.box_on("pSD")
    box("pSD", psd.left, psd.bottom, psd.right, max(psd.top, gate_top_p + 100))

    rails = {SUB_NET: (y_ptap, y_ptap + TAP_H), WELL_NET: (y_ntap, y_ntap + TAP_H)}
    # the g pad beside the pair, halfway up the spine
    g_mid = (ch["nsd"].net_y(g_net) + ch["ngate"].net_y(g_net)) // 2
    return ch, spines, rails, (axis, snap(g_mid))


def spine_positions(nets, where, fixed, x_max, keep_out, free):
    """One Metal3 x per net: near the middle of its pins, SPINE_PITCH apart, outside keep_out
    (but for the nets in free)."""
    placed = dict(fixed)
    wanted = sorted((sorted(where[n]["x"])[len(where[n]["x"]) // 2], n) for n in nets if n not in fixed)
    for want, net in wanted:
        for k in range(0, 800):
            for x in (want + k * 10, want - k * 10):
                x = snap(x)
                if net not in free and keep_out[0] - SPINE_W // 2 < x < keep_out[1] + SPINE_W // 2:
                    continue
                if SPINE_W < x < x_max and all(abs(x - p) >= SPINE_PITCH for p in placed.values()):
                    placed[net] = x
                    break
            else:
                continue
            break
        else:
            fail(f"no room for the Metal3 spine of net {net}")
    return placed


def gate_contacts(devs, channel):
    top = None
    for t in devs:
        a = t.activ
        for net, g in t.gates():
            x, y = gate_contact(g, a.top)
            channel.pins.append((net, x, y))
            top = y if top is None else max(top, y)
    # drop the x-only placeholders collected before the rows had their y
    channel.pins = [p for p in channel.pins if p[2] is not None]
    return top


def routing(ch, spines, rails, caps):
    # Metal1 stubs from every pin to its track (or onto its tap strip), Via1 on the track
    for c in ch.values():
        for net, x, y in c.pins:
            if net == c.rail:
                ry0, ry1 = rails[net]
                box("Metal1", x - M1_W // 2, y, x + M1_W // 2, ry1 if c.side < 0 else ry0)
                if net in c.pieces and x in c.taps:
                    via1(x, c.net_y(net))
                continue
            ty = c.net_y(net)
            end = ty - c.side * (V1 // 2 + V1_END)
            box("Metal1", x - M1_W // 2, y, x + M1_W // 2, end)
            via1(x, ty)
        for net, (t, x0, x1) in c.pieces.items():
            ty = c.track_y(t)
            box("Metal2", x0, ty - TRACK_W // 2, x1, ty + TRACK_W // 2)
    # Metal3 spines with Via2 on each of the net's tracks (and on its rail)
    ch_h, ch_m, g_via, _pad = caps
    strap_y = {ch_m["bottom_net"]: ch_m["mim"].bottom + STRAP_INSET, ch_h["top_net"]: g_via[1]}
    for net, x in spines.items():
        ys = [c.net_y(net) for c in ch.values() if net in c.pieces and net != c.rail]
        if net in rails:
            ys.append(sum(rails[net]) // 2)
        for y in ys:
            via("Via2", x, y)
        if net in strap_y:
            sy = snap(strap_y[net])
            ys.append(sy)
            via("Via3", x, sy)
            if net == ch_m["bottom_net"]:
                lo, hi = ch_m["mim"].left + STRAP_INSET, ch_m["mim"].right - STRAP_INSET
                tx = min(max(x, lo), hi)
            else:
                tx = g_via[0]
            via("Via4", tx, sy)
            x0, x1 = min(x, tx) - VN // 2 - VN_END, max(x, tx) + VN // 2 + VN_END
            if x1 - x0 < STRAP_MIN:
                x0, x1 = (x0 + x1) // 2 - STRAP_MIN // 2, (x0 + x1) // 2 + STRAP_MIN // 2
            box("Metal4", x0, sy - STRAP_W // 2, x1, sy + STRAP_W // 2)
        box("Metal3", x - SPINE_W // 2, min(ys) - VN // 2 - VN_END, x + SPINE_W // 2, max(ys) + VN // 2 + VN_END)


def plane_ties(rails, plane):
    """The vss Metal5 plane (and so XCH's bottom plate) tied to the ptap rail at both ends of the
    cell: Via2, Metal3, Via3, Metal4, Via4 stacked on the rail."""
    ry0, ry1 = rails[SUB_NET]
    y = (ry0 + ry1) // 2
    x0, x1 = TAP_EDGE + RAIL_VIA_PITCH // 2, TOP.bbox().right - TAP_EDGE - RAIL_VIA_PITCH // 2
    done = 0
    for x in (x0, x1):
        if not (db.Region(db.Box(x - 300, y - 300, x + 300, y + 300)) - plane).is_empty():
            continue
        for v in ("Via2", "Via3", "Via4"):
            via(v, x, y)
        for m in ("Metal3", "Metal4"):
            box(m, x - STRAP_MIN // 2, y - VN // 2 - VN_END, x + STRAP_MIN // 2, y + VN // 2 + VN_END)
        done += 1
    if not done:
        fail(f"the {SUB_NET} Metal5 plane is over neither end of the {SUB_NET} rail")


def labels(ch, rails):
    """Every port as text on Metal2 with a Metal2 pin box, on its rail or first track."""
    for port in PORTS:
        if port in rails:
            y = sum(rails[port]) // 2
            x = TAP_EDGE + RAIL_VIA_PITCH
        else:
            for c in ch.values():
                if port in c.pieces:
                    t, x0, x1 = c.pieces[port]
                    x, y = (x0 + x1) // 2, c.track_y(t)
                    break
            else:
                fail(f"port {port} has no Metal2 to carry its label")
        box("Metal2.pin", x - 100, y - TRACK_W // 2, x + 100, y + TRACK_W // 2)
        TOP.shapes(LI["Metal2.text"]).insert(db.Text(port, db.Trans(snap(x), snap(y))))


def main(gds):
    check_netlist()
    new_layout()
    ch, spines, rails, g_pad = floorplan()
    caps = capacitors(*g_pad)
    plane = vss_plane(TOP.bbox(), caps[0], caps[1], caps[3])
    routing(ch, spines, rails, caps)
    plane_ties(rails, plane)
    labels(ch, rails)
    vss_shield(caps[0])
    if os.path.dirname(gds):
        os.makedirs(os.path.dirname(gds), exist_ok=True)
    LY.write(gds)
    bb = TOP.bbox()
    print(f"{gds}: {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um = "
          f"{bb.width() * bb.height() / 1e6:.0f} um2")


if __name__ == "__main__":
    # klayout -zz -rd out=FILE.gds -r layout.py: -rd sets the global 'out'
    # -rd netlist=FILE reads the sizes from another netlist (a test's copy); the default is the committed one
    if not globals().get("out"):
        fail("no output file: run as klayout -zz -rd out=FILE.gds -r blocks/si_cell/layout.py")
    if globals().get("netlist"):
        NETLIST = globals()["netlist"]
    main(globals()["out"])
