# area_estimate.py - the area of each block from its devices, for the datasheet (make area; writes
# doc/results/area-estimate.txt). Run in KLayout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=FILE -r layout/area_estimate.py
# An estimate, not a layout: each device of blocks/CELL.sp is made as the kit's PCell (SG13_dev:
# nmos, pmos, rppd, cmim, pnpMPA) with the schematic's w, l, ng (rppd: its whole length in one
# stripe) and counted m times at its bounding box. A block's estimate is its devices' area times
# a wiring factor: the drawn pump's own ratio of its cell (build/layout/cp.gds, when it is there)
# to the same sum of its devices, for the transistors, resistors and PNPs; the MIM capacitors at
# their bounding box times 1.1 (a bank of plates packs close; the pump's MIMs are in that sum too).
import os
import re
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "doc", "results", "area-estimate.txt")
CELLS = ["bias", "preset", "pfd", "pwin", "cp", "lf", "v2i", "ring", "d2s", "div", "outbuf"]
MIM_FACTOR = 1.1


ly = pya.Layout()
ly.dbu = 0.001
memo = {}


def pcell_area(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in memo:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise RuntimeError("no PCell %s in SG13_dev" % name)
        memo[key] = c.dbbox().area()
    return memo[key]


SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text, env):
    """a SPICE number (0.6u) or a {expression} of the subcircuit's parameters, in SI units"""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        expr = re.sub(r"[A-Za-z_][A-Za-z_0-9]*", lambda m: repr(env[m.group(0)]), t[1:-1])
        return float(eval(expr, {"__builtins__": {}}))
    m = re.match(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*$", t.lower())
    if not m:
        raise ValueError("not a number: " + text)
    return float(m.group(1)) * SCALE[m.group(2)]


def subckts(path):
    """every .subckt of a block's file: name -> (default parameters, device and instance lines)"""
    subs, cur = {}, None
    for line in open(path):
        f = re.split(r"[;$]", line, maxsplit=1)[0].split()  # an inline comment after ; or $ is dropped
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            cur = (dict(t.split("=", 1) for t in f[2:] if "=" in t), [])
            subs[f[1]] = cur
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None and f[0].upper().startswith("X"):
            cur[1].append(f)
    return subs


KIT = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "pnpMPA")


def block(cell):
    """(area of transistors, resistors and PNPs; area of MIM) in um2 and the device count of a
    block, its subcircuits expanded"""
    path = os.path.join(ROOT, "blocks", cell + ".sp")
    subs = subckts(path)
    tot = [0.0, 0.0, 0]

    def expand(name, over, mult):
        dflt, lines = subs[name]
        env = {}
        for k, v in dflt.items():
            env[k] = value(v, env)
        for k, v in over.items():
            env[k] = v
        for f in lines:
            names = [t for t in f[1:] if "=" not in t]
            p = {k: v for k, v in (t.split("=", 1) for t in f[1:] if "=" in t)}
            m = mult * int(value(p.pop("m", "1"), env))
            model = names[-1]
            if model not in KIT:
                if model not in subs:
                    raise RuntimeError("%s: %s is neither a kit device nor a subcircuit here" % (path, model))
                expand(model, {k: value(v, env) for k, v in p.items()}, m)
                continue
            q = {k: value(v, env) for k, v in p.items() if k in ("w", "l", "ng", "b")}
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                tot[0] += m * pcell_area("nmos" if model.endswith("nmos") else "pmos",
                                         {"w": "%gu" % (q["w"] * 1e6), "l": "%gu" % (q["l"] * 1e6),
                                          "ng": int(q.get("ng", 1))})
            elif model == "rppd":
                tot[0] += m * pcell_area("rppd", {"w": "%gu" % (q["w"] * 1e6), "l": "%gu" % (q["l"] * 1e6), "b": 0})
            elif model == "cap_cmim":
                tot[1] += m * pcell_area("cmim", {"w": "%gu" % (q["w"] * 1e6), "l": "%gu" % (q["l"] * 1e6)})
            else:
                tot[0] += m * pcell_area("pnpMPA", {})
            tot[2] += m

    if cell not in subs:
        raise RuntimeError(path + ": no .subckt " + cell)
    expand(cell, {}, 1)
    if tot[2] == 0:
        raise RuntimeError(path + ": no kit device read")
    return tuple(tot)


rows = {c: block(c) for c in CELLS}
gds = os.path.join(ROOT, "build", "layout", "cp.gds")
drawn = None
if os.path.exists(gds):
    g = pya.Layout()
    g.read(gds)
    drawn = g.cell("cp").dbbox().area()
dev_cp, mim_cp, _ = rows["cp"]
if drawn is None:
    raise RuntimeError(gds + " is missing: make layout first (the wiring factor is the drawn pump's)")
factor = (drawn - MIM_FACTOR * mim_cp) / dev_cp

with open(OUT, "w") as o:
    o.write("# GENERATED by layout/area_estimate.py (make area) from blocks/*.sp and build/layout/cp.gds:\n"
            "# an estimate from device and MIM areas (the kit's PCells at the schematic's sizes, bounding\n"
            "# boxes), not a layout; only the pump (cp) is drawn, and its drawn area is given beside it.\n"
            "# wiring factor %.2f (the drawn pump: %.0f um2 of cell, %.0f um2 of MIM x %.1f, %.0f um2 of other devices)\n"
            % (factor, drawn, mim_cp, MIM_FACTOR, dev_cp))
    o.write("# block devices device_um2 mim_um2 estimate_um2\n")
    total = 0.0
    for c in CELLS:
        dev, mim, n = rows[c]
        est = factor * dev + MIM_FACTOR * mim
        total += est
        o.write("%-7s %4d %9.0f %9.0f %9.0f\n" % (c, n, dev, mim, est))
    o.write("total_estimate_um2 = %.0f\n" % total)
    o.write("cp_drawn_um2 = %.0f\n" % drawn)
print("area_estimate: wrote", OUT)
