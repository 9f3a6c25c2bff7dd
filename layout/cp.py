# cp.py - layout of the charge pump with its servo amplifier (blocks/cp.sp), for KLayout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/layout/cp.gds -r layout/cp.py
# The devices are the kit's PCells (SG13_dev), with their sizes and connections read from the
# schematic; this script only places them and draws the wires. Floor plan, bottom to top:
#   N1  the other 12u-long mirror devices (tails, sinks)
#   P1  the hold's shunts and stacks, regulator PMOS, bias copies
#   N2  the servo's input pair (ABBA, halves, dummies), the hold and regulator amplifiers
#   N0  the 6u/12u DN-unit sources: main x4, replica, reference diode, common centroid, dummies
#   S   the switch row: left the DN path, right the UP path, each with its buffers, drivers
#       and steering pairs (main and dump interleaved) in one row, the steering pairs next to
#       the trunk column (short nup, ndn, vctrl and vdm tracks), the PMOS in
#       n-well islands with their own taps, so that the path's nets stay in one channel
#   P0  the 16u/2u UP sources (main x4 about the replica, dummies), the servo's mirror (ABBA)
#   PW  the PMOS of the hold whose n-well is not vdd, each in its own well with its own tap
#   R   the six rppd resistors, each one PCell serpentine
#   C0, C1  the MIM capacitors
# Each device row sits in a guard ring (p+ to vss, or n+ to vdd in the PMOS rows' well).
# Wiring is one fixed pattern: every terminal of a row drops into the channel below the row,
# source/drain stripes (and resistor and capacitor terminals) on Metal2, gates on Metal4; a
# channel holds one Metal3 track per net that reaches it; a net found in more than one channel,
# and every port, has one Metal4 trunk in the column between the rows' halves. Ports are labelled
# on their trunks (Metal4) in the top cell.
import os
import re
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "build", "layout", "cp.gds")
SCHEMATIC = os.path.join(ROOT, "blocks", "cp.sp")
PORTS = ["up", "upb", "dn", "dnb", "vctrl", "iref", "vdd", "vss"]

# --- the schematic's devices ---------------------------------------------------------------
def um(v):
    m = re.match(r"([0-9.eE+-]+)([a-z]*)$", v)
    return float(m.group(1)) * {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}[m.group(2)]

DEV = {}
for line in open(SCHEMATIC):
    f = line.split()
    if not f or not f[0].startswith("X") or line.startswith(".subckt"):
        continue
    p = dict(t.split("=") for t in f if "=" in t)
    pos = [t for t in f[1:] if "=" not in t]
    DEV[f[0]] = {"model": pos[-1], "nets": pos[:-1], "p": p}

# --- layers ----------------------------------------------------------------------------------
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("cp")
L = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "M4pin": (50, 2), "M4txt": (50, 25), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0)}.items()}

def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

def cbox(layer, x, y, w, h):
    box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

def cell_shapes(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(L[layer]))
    return [b.to_dtype(ly.dbu) for b in (p.bbox() for p in r.merged().each())]

VIA = 0.19      # Via1..Via4
PAD = 0.40      # metal landing pad around a via
WIRE = 0.28     # stubs, tracks and trunks

def via(name, x, y):
    cbox(name, x, y, VIA, VIA)

def stack(x, y, lo, hi):
    """vias from metal lo up to metal hi (1..5) at one point, with pads on the metals between"""
    for m in range(lo, hi):
        via("V%d" % m, x, y)
        if m > lo:
            cbox("M%d" % m, x, y, PAD, PAD)

# --- placement ---------------------------------------------------------------------------------
TERM = []   # (row, x, y, net, "down" | "up")
ROWS = []   # dict(name, kind, y0, y1 [device extent], x0, x1)

def pcell(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
    return c

def mos(row, key, x, w=None, nets=None):
    """one PCell of the device key (name, name.k for one of m, name:a/b for a half), at x on the
    row's baseline; returns its right edge"""
    base = key.split(".")[0].split(":")[0]
    d = DEV[base]
    pmos = d["model"] == "sg13_lv_pmos"
    dn, g, s, b = nets or d["nets"]
    ww = w if w is not None else um(d["p"]["w"])
    l, ng = um(d["p"]["l"]), int(d["p"].get("ng", 1))
    c = pcell("pmos" if pmos else "nmos", {"w": "%gu" % ww, "l": "%gu" % l, "ng": ng}, x, 0)
    act = cell_shapes(c, "Activ")
    stripes = sorted(cell_shapes(c, "M1"), key=lambda q: q.left)
    fingers = sorted(cell_shapes(c, "GatPoly"), key=lambda q: q.left)
    ytop = max([q.top for q in act] + [q.top for q in stripes])
    # gate: a poly bar over the fingers' upper ends, one contact, stacked vias to Metal4, which
    # falls over the device to the channel below
    gx = (fingers[0].left + fingers[-1].right) / 2 + x
    gy = ytop + 0.42
    for f in fingers:
        box("GatPoly", f.left + x, f.top - 0.01, f.right + x, ytop + 0.62)
    box("GatPoly", fingers[0].left + x, ytop + 0.18, fingers[-1].right + x, ytop + 0.62)
    box("GatPoly", gx - 0.15, ytop + 0.18, gx + 0.15, ytop + 0.62)
    cbox("Cont", gx, gy, 0.16, 0.16)
    cbox("M1", gx, gy, 0.36, 0.36)
    stack(gx, gy, 1, 4)
    TERM.append((row, gx, gy, g, "gate"))
    # source/drain stripes, S D S ...: Metal1 down to a via pad under the device, Metal2 falls
    for i, q in enumerate(stripes):
        sx = (q.left + q.right) / 2 + x
        box("M1", sx - 0.13, -0.66, sx + 0.13, q.bottom + 0.1)
        via("V1", sx, -0.45)
        TERM.append((row, sx, -0.45, s if i % 2 == 0 else dn, "down"))
    return x + max(q.right for q in act), ytop + 0.62, pmos, b

def tap_strip(x, net):
    """an n+ tap in an n-well island at x (0.5 um wide, 1 um tall), to net"""
    box("Activ", x + 0.3, 0.0, x + 0.8, 1.0)
    for k in range(2):
        cbox("Cont", x + 0.55, 0.25 + 0.5 * k, 0.16, 0.16)
    box("M1", x + 0.4, -0.66, x + 0.7, 0.9)
    via("V1", x + 0.55, -0.45)
    TERM.append((len(ROWS) - 1, x + 0.55, -0.45, net, "down"))

def row_of_mos(name, kind, items, gap=0.9):
    """kind 'n' (ptap ring to vss), 'p' (n-well, ntap ring to vdd), 'w' (each PMOS in a well
    of its own with a tap to its body net, in a ptap ring) or 'm' (NMOS and PMOS: each run of PMOS
    with one body net in an n-well island with its tap, in a ptap ring)"""
    r = {"name": name, "kind": kind, "x0": 0.0}
    ROWS.append(r)
    x, ytop = 2.6, 0.0
    island = None      # [x0, body, ytop] of the open n-well island
    def close(island, xr):
        box("NWell", island[0] - 0.4, -0.9, xr + 0.5, island[2] + 0.2)
    xr_last = x
    for it in items:
        key = it[0] if isinstance(it, tuple) else it
        d = DEV[key.split(".")[0].split(":")[0]]
        pm = d["model"] == "sg13_lv_pmos"
        body = (it[2] if isinstance(it, tuple) and it[2] else d["nets"])[3]
        if kind in "wm":
            if island and (not pm or island[1] != body or kind == "w"):
                close(island, xr_last)
                island = None
                x = xr_last + (1.5 if not pm else 2.6)
            if pm and not island:
                island = [x, body, 0.0]
                tap_strip(x, body)
                x += 1.5
        if isinstance(it, tuple):        # (key, w, nets) for halves and dummies
            xr, yt, _, _ = mos(len(ROWS) - 1, it[0], x, it[1], it[2])
        else:
            xr, yt, _, _ = mos(len(ROWS) - 1, it, x)
        if island:
            island[2] = max(island[2], yt)
        xr_last = xr
        x, ytop = xr + gap, max(ytop, yt)
    if island:
        close(island, xr_last)
        x = xr_last + 0.5 + gap
    r["x1"], r["ytop"] = x - gap + 2.0, ytop
    return r

def dummy(key, rail):
    d = DEV[key]
    return (key + ":dum", None, [rail, rail, rail, rail])

def half(key, ab):
    d = DEV[key]
    return (key + ":" + ab, um(d["p"]["w"]) / 2, None)

def ring(r, y0):
    """guard ring about a device row, shifted with it: p+ to vss, or n+ in the n-well to vdd"""
    x0, x1, yb, yt = r["x0"] + 0.6, r["x1"] - 0.6, -1.7, r["ytop"] + 1.2
    out = []
    for (a, b2, c, d) in ((x0, yb, x1, yb + 0.4), (x0, yt - 0.4, x1, yt), (x0, yb, x0 + 0.4, yt),
                          (x1 - 0.4, yb, x1, yt)):
        out.append(("Activ", a, b2, c, d))
        out.append(("M1", a, b2, c, d))
        if r["kind"] in "nwm":
            out.append(("pSD", a - 0.2, b2 - 0.2, c + 0.2, d + 0.2))
    conts = []
    n = int((x1 - x0 - 0.4) / 0.5)
    for k in range(n):
        conts += [(x0 + 0.45 + 0.5 * k, yb + 0.2), (x0 + 0.45 + 0.5 * k, yt - 0.2)]
    n = int((yt - yb - 0.8) / 0.5)
    for k in range(n):
        conts += [(x0 + 0.2, yb + 0.65 + 0.5 * k), (x1 - 0.2, yb + 0.65 + 0.5 * k)]
    if r["kind"] == "p":
        out.append(("NWell", r["x0"], yb - 0.5, r["x1"], yt + 0.5))
    return out, conts, (x0 + 0.2, yb + 0.2)


# The rows, bottom to top, each in two halves about the trunk column ("|").  Matched groups carry
# a dummy at each end.  Rows whose nets meet (sources, switches, drivers) are neighbours.
N1 = ["XMndc", "XMfk", "XMfk2", "XMbps", "XMnsk", "XMht", "|", "XMhs", "XMmt.1", "XMmt.2",
      "XMmt2.1", "XMmt2.2"]
P1 = ["XMmsh", "XMbp1", "XMshp", "XMra", "XMrb", "|", "XMpr", "XMpsc", "XMrt", "XMpu", "XMpb",
      "XMbns"]
N2 = [dummy("XM1", "vss"), half("XM1", "a"), half("XM2", "a"), half("XM2", "b"), half("XM1", "b"),
      dummy("XM1", "vss"), "XMt", "|", "XMma", "XMmb", "XMrn1", "XMrn2", "XMsh", "XMha", "XMhb",
      "XMmsn", "XMfn", "XMbn1", "XMbn2", "XMnsc"]
N0 = [dummy("XMdn", "vss"), "XMdn.1", "XMdn.2", "XMnr", "XMdnr", "XMdn.3", "XMdn.4",
      dummy("XMdn", "vss"), "|"]
S = ["XMb5n", "XMb6n", "XMb7n", "XMb8n", "XMb5p", "XMb6p", "XMb7p", "XMb8p",
     "XMd3p", "XMd4p", "XMd3n", "XMd4n", "XMd3a", "XMd4a",
     "XMsn.1", "XMsnd.1", "XMsnd.2", "XMsn.2", "XMsn.3", "XMsnd.3", "XMsnd.4", "XMsn.4", "XMsnr", "|",
     "XMsur", "XMsu.1", "XMsud.1", "XMsud.2", "XMsu.2", "XMsu.3", "XMsud.3", "XMsud.4", "XMsu.4",
     "XMd1n", "XMd2n", "XMd1p", "XMd2p", "XMd1m", "XMd2m",
     "XMb1n", "XMb2n", "XMb3n", "XMb4n", "XMb1p", "XMb2p", "XMb3p", "XMb4p"]
P0 = [dummy("XM3", "vdd"), half("XM3", "a"), half("XM4", "a"), half("XM4", "b"), half("XM3", "b"),
      dummy("XM3", "vdd"), "XMhp1", "XMhp2", "|", dummy("XMup", "vdd"), "XMup.1", "XMup.2", "XMupr",
      "XMup.3", "XMup.4", dummy("XMup", "vdd"), "XMmp2.1", "XMmp1", "XMmp2.2"]
PW = ["XMfp", "XMbp2", "|"]
RES = ["XRrz", "XRhz", "XRa", "|", "XRmn", "XRmz", "XRz"]
C0 = ["XCrc", "XCvr", "XCvhr", "|", "XCvl.1", "XCvl.2"]
C1 = ["XCvh", "XCc", "XCmn", "|", "XCdm", "XChc", "XCmc"]

def new_row_cell(name):
    global top
    c = ly.create_cell("cp_" + name)
    top = c
    return c

SEG = 24.0      # rppd serpentine stripe length
def row_of_res(name, items):
    r = {"name": name, "kind": "r", "x0": 0.0}
    ROWS.append(r)
    x = 1.0
    for key in items:
        d = DEV[key]
        l = um(d["p"]["l"])
        nseg = max(2, 2 * int(round(l / SEG / 2)))
        # the PCell's l is one stripe's length; each bend adds 2 w + ps = 1.18 um to the length
        # that the extraction reads, so the stripes are that much shorter
        lseg = round((l - 1.18 * (nseg - 1)) / nseg, 2)
        c = pcell("rppd", {"w": "0.5u", "l": "%gu" % lseg, "b": nseg - 1, "ps": "0.18u"}, x, 0)
        pads = sorted(cell_shapes(c, "M1"), key=lambda q: q.left)
        for q, net in zip(pads, d["nets"][:2]):
            px, py = (q.left + q.right) / 2 + x, (q.bottom + q.top) / 2
            via("V1", px, py)
            TERM.append((len(ROWS) - 1, px, py, net, "down" if py < l / nseg / 2 else "up"))
        x += c.dbbox().width() + 1.2
        r["ytop"] = max(r.get("ytop", 0.0), c.dbbox().top)
    r["x1"] = x
    return r

def row_of_mim(name, items):
    r = {"name": name, "kind": "c", "x0": 0.0}
    ROWS.append(r)
    x, yt = 1.5, 0.0
    for key in items:
        d = DEV[key.split(".")[0]]
        w, l = um(d["p"]["w"]), um(d["p"]["l"])
        pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l}, x, 0)
        plus, minus = d["nets"][0], d["nets"][1]
        # bottom plate (MINUS): a Metal5 tab down to a via stack
        box("M5", x + 0.4, -3.3, x + 1.4, -0.3)
        stack(x + 0.9, -2.9, 2, 5)
        TERM.append((len(ROWS) - 1, x + 0.9, -2.9, minus, "down"))
        # top plate (PLUS): a TopMetal1 tab past the bottom plate to a Metal5 island
        box("TM1", x + w - 2.52, -2.62, x + w - 0.88, 1.0)
        box("M5", x + w - 2.18, -3.3, x + w - 1.18, -1.6)
        cbox("TV1", x + w - 1.70, -1.95, 0.42, 0.42)
        stack(x + w - 1.70, -2.9, 2, 5)
        TERM.append((len(ROWS) - 1, x + w - 1.70, -2.9, plus, "down"))
        x += w + 3.0
        yt = max(yt, l)
    r["x1"], r["ytop"] = x, yt
    return r

# every half row in a cell of its own at y = 0; rows stacked below with their channels between
specs = [("N1", "n", N1), ("P1", "p", P1), ("N2", "n", N2), ("N0", "n", N0), ("S", "m", S),
         ("P0", "p", P0), ("PW", "w", PW), ("R", "r", RES), ("C0", "c", C0), ("C1", "c", C1)]
ROOTCELL = top
for ri, (name, kind, items) in enumerate(specs):
    cut = items.index("|")
    for side, part in (("L", items[:cut]), ("R", items[cut + 1:])):
        if not part:
            continue
        c = new_row_cell(name + side)
        if kind in "npwm":
            r = row_of_mos(name + side, kind, part)
            shapes, conts, tap = ring(r, 0)
            for s in shapes:
                box(*s)
            for (cx, cy) in conts:
                cbox("Cont", cx, cy, 0.16, 0.16)
            via("V1", tap[0], tap[1])
            TERM.append((len(ROWS) - 1, tap[0], tap[1], "vss" if kind in "nwm" else "vdd", "down"))
            r["ybot"] = -2.4
            r["ytop"] += 1.9
        elif kind == "r":
            r = row_of_res(name + side, part)
            r["ybot"] = -1.2
        else:
            r = row_of_mim(name + side, part)
            r["ybot"] = -3.5
            r["ytop"] += 0.8
        r["cell"], r["ri"], r["side"] = c, ri, side
top = ROOTCELL
NR = len(specs)

# --- channels, rows and the trunk column -------------------------------------------------------
PITCH = 0.8     # track pitch: 0.52 um between tracks, for less coupling between nets
TPITCH = 0.8    # trunk pitch
chan_nets = {}
for (hi, x, y, net, d) in TERM:
    ci = ROWS[hi]["ri"] + (1 if d == "up" else 0)
    chan_nets.setdefault(ci, set()).add(net)
count = {}
for ci in chan_nets:
    for n in chan_nets[ci]:
        count[n] = count.get(n, 0) + 1
trunk_nets = [n for n in count if count[n] > 1 or n in PORTS]

XC = max(r["x1"] for r in ROWS if r["side"] == "L") + 1.0
XR = XC + TPITCH * len(trunk_nets) + 2.0
for r in ROWS:
    r["dx"] = XC - r["x1"] if r["side"] == "L" else XR
# trunks in the order of their terminals' mean x, so that tracks stay short
mean = {}
for (hi, x, y, net, d) in TERM:
    mean.setdefault(net, []).append(x + ROWS[hi]["dx"])
trunk_nets.sort(key=lambda n: sum(mean[n]) / len(mean[n]))
TX = {n: XC + 1.0 + TPITCH * k for k, n in enumerate(trunk_nets)}

# each channel's tracks: a net's track runs from its stubs to its trunk; nets whose runs do not
# overlap share a track (first fit, in order), the nets with a trunk on the lower tracks and the
# nets local to the row on the upper ones, next to the row, so that their stubs stay short
span = {}
for (hi, x0, y0, net, d) in TERM:
    x = ROWS[hi]["dx"] + x0
    ci = ROWS[hi]["ri"] + (1 if d == "up" else 0)
    sp = span.setdefault((ci, net), [x, x])
    sp[0], sp[1] = min(sp[0], x), max(sp[1], x)
for (ci, net), sp in span.items():
    if net in TX:
        sp[0], sp[1] = min(sp[0], TX[net]), max(sp[1], TX[net])
y = 0.0
CH = {}
for ri in range(NR + 1):
    nets = sorted(chan_nets.get(ri, []), key=lambda n: (n not in TX, span[(ri, n)][0]))
    tracks, where = [], {}
    for n in nets:
        a, b = span[(ri, n)]
        for k, t in enumerate(tracks):
            if t[0] == (n in TX) and all(b + 1.0 < u or a - 1.0 > v for (u, v) in t[1]):
                t[1].append((a, b)); where[n] = k
                break
        else:
            tracks.append([n in TX, [(a, b)]]); where[n] = len(tracks) - 1
    CH[ri] = {n: y + 0.6 + PITCH * where[n] for n in nets}
    y += 1.0 + PITCH * len(tracks)
    halves = [r for r in ROWS if r["ri"] == ri]
    if halves:
        yb = min(r["ybot"] for r in halves)
        for r in halves:
            r["y"] = y - yb
        y = y - yb + max(r["ytop"] for r in halves)
ytop_all = y

for r in ROWS:
    top.insert(pya.DCellInstArray(r["cell"].cell_index(), pya.DTrans(r["dx"], r["y"])))

# stubs: Metal2 down to the track with Via2, gates on Metal4 down to it with Via3 (and a resistor's
# top terminal, if any, on Metal4 up into the channel above)
for (hi, x0, y0, net, d) in TERM:
    x, ya = ROWS[hi]["dx"] + x0, ROWS[hi]["y"] + y0
    ci = ROWS[hi]["ri"] + (1 if d == "up" else 0)
    yt = CH[ci][net]
    if d == "down":
        box("M2", x - WIRE / 2, yt - 0.15, x + WIRE / 2, ya + 0.15)
        via("V2", x, yt)
    else:
        box("M4", x - WIRE / 2, min(ya, yt) - 0.15, x + WIRE / 2, max(ya, yt) + 0.15)
        via("V3", x, yt)

# tracks (Metal3) from their stubs to the net's trunk; trunks (Metal4) over the channels they join
for (ci, net), (xa, xb) in span.items():
    yt = CH[ci][net]
    if net in TX:
        via("V3", TX[net], yt)
    box("M3", xa - 0.2, yt - WIRE / 2, xb + 0.2, yt + WIRE / 2)
for net in trunk_nets:
    ys = [CH[ci][n] for (ci, n) in span if n == net]
    ya, yb = min(ys) - 0.2, max(ys) + 0.2
    if net in PORTS:
        # the port's label and pin at the top of its own trunk
        yb += 1.0
        cbox("M4pin", TX[net], yb - 0.5, WIRE, 1.0)
        top.shapes(L["M4txt"]).insert(pya.DText(net, pya.DTrans(pya.DVector(TX[net], yb - 0.5))))
    box("M4", TX[net] - WIRE / 2, ya, TX[net] + WIRE / 2, yb)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print("cp: %.1f x %.1f um, %d terminals, %d trunks -> %s" % (bb.width(), bb.height(), len(TERM), len(trunk_nets), OUT))
for r in ROWS:
    print("  row %-4s x %6.1f .. %6.1f  y %6.1f .. %6.1f" % (r["name"], r["dx"], r["dx"] + r["x1"], r["y"] + r["ybot"], r["y"] + r["ytop"]))
