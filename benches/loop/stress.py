#!/usr/bin/env python3
"""stress.py - terminal voltages of every MOS device of a transient run against the kit's limit.

    stress.py LISTING RAW T0 T1 [--early T0 T1] [--limit 1.6] [--report FILE] [--prefix P]
    stress.py --saves LISTING [--prefix P]

The second form prints the ngspice save commands for every node of those devices (50 a line),
for the run's deck.

LISTING is ngspice's expanded listing of the deck (`listing e > FILE`): each sg13_lv device line
gives its flattened name and its drain, gate, source and bulk nodes. RAW is the run's binary raw
file with those nodes saved. Over the window T0 to T1 (seconds) the script reads, for each device,
the largest |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb| and |Vsb| (the six that the kit's sg13_lv model
cards bound by VGS_MAX to VSB_MAX), the share of the window's time any of them is above the
limit, and the largest forward bias of its drain and source junctions (NMOS: bulk above drain or
source; PMOS: drain or source above the n-well). --early names a second window, read alike, so
that a run shows whether its figures still move.

Prints "name = number" figures: dev_count, dev_vmax_v (the largest of the six over every device),
dev_over_limit (devices above the limit at any point), dev_fwd_max_v, window_ns, and with --early
dev_vmax_early_v and dev_fwd_max_early_v. The report (--report) lists the devices nearest the
limit and the largest figure of each block. Exits 1 when a device's node is not in the raw file,
when no device or no time point is read, or on any unreadable line.
"""
import re
import sys

import numpy as np

QUANT = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")
LINE = re.compile(r"^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def fail(msg):
    print(f"stress.py: {msg}", file=sys.stderr)
    sys.exit(1)


def devices(listing, prefix):
    """(name, type, d, g, s, b) of every sg13_lv MOS in the expanded listing"""
    out = []
    with open(listing) as f:
        for line in f:
            m = LINE.match(line)
            if not m:
                continue
            name, d, g, s, b, model = m.groups()
            model = model.lower()
            if "lv_nmos" in model:
                kind = "n"
            elif "lv_pmos" in model:
                kind = "p"
            else:
                continue
            # n.xpll.xring.xms0s1p.nsg13_lv_nmos -> xpll.xring.xms0s1p
            inst = name[2:] if name.startswith("n.") else name
            inst = re.sub(r"\.nsg13_lv_[np]mos$", "", inst)
            if prefix and not inst.startswith(prefix):
                continue
            out.append((inst, kind, d.lower(), g.lower(), s.lower(), b.lower()))
    return out


def read_raw(path):
    """time and {node: column} of an ngspice binary raw file (real, one plot)"""
    with open(path, "rb") as f:
        names, nvar, npts, real = [], None, None, False
        while True:
            line = f.readline()
            if not line:
                fail(f"{path}: no Binary: section")
            text = line.decode("latin-1").rstrip("\n")
            if text.startswith("Flags:"):
                real = "real" in text
            elif text.startswith("No. Variables:"):
                nvar = int(text.split(":")[1])
            elif text.startswith("No. Points:"):
                npts = int(text.split(":")[1])
            elif text.startswith("Variables:"):
                for _ in range(nvar):
                    parts = f.readline().decode("latin-1").split()
                    names.append(parts[1].lower())
            elif text.startswith("Binary:"):
                break
        if not real or nvar is None or npts is None:
            fail(f"{path}: not a real-valued raw file with its counts")
        data = np.fromfile(f, dtype="<f8", count=nvar * npts)
    if data.size != nvar * npts:
        fail(f"{path}: {data.size} values where the header gives {nvar} x {npts}")
    data = data.reshape(npts, nvar)
    if names[0] != "time":
        fail(f"{path}: the first vector is {names[0]}, not time")
    col = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.+)\)", n)
        col[m.group(1) if m else n] = i
    return data[:, 0], data, col


def window_figures(devs, t, data, col, t0, t1, limit):
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if sel.size < 2:
        fail(f"no time points between {t0} and {t1} s")
    tw = t[sel]
    # each point's share of the window's time (half the interval on each side)
    w = np.empty_like(tw)
    w[1:-1] = (tw[2:] - tw[:-2]) / 2
    w[0] = (tw[1] - tw[0]) / 2
    w[-1] = (tw[-1] - tw[-2]) / 2
    span = tw[-1] - tw[0]
    zero = np.zeros(sel.size)

    def v(node):
        if node in ("0", "gnd"):
            return zero
        if node not in col:
            fail(f"node {node} is not in the raw file")
        return data[sel, col[node]]

    rows = []
    for inst, kind, d, g, s, b in devs:
        vd, vg, vs, vb = v(d), v(g), v(s), v(b)
        diffs = (vg - vs, vg - vd, vg - vb, vd - vs, vd - vb, vs - vb)
        mx = [float(np.max(np.abs(x))) for x in diffs]
        over = np.zeros(sel.size, dtype=bool)
        for x in diffs:
            over |= np.abs(x) > limit
        share = float(np.sum(w[over]) / span)
        if kind == "n":
            fwd = float(max(np.max(vb - vd), np.max(vb - vs)))
        else:
            fwd = float(max(np.max(vd - vb), np.max(vs - vb)))
        rows.append((inst, kind, mx, share, fwd))
    return rows, span


def saves(listing, prefix):
    nodes = []
    for dev in devices(listing, prefix):
        for n in dev[2:]:
            if n not in ("0", "gnd") and n not in nodes:
                nodes.append(n)
    if not nodes:
        fail(f"{listing}: no sg13_lv MOS device")
    for i in range(0, len(nodes), 50):
        print("save " + " ".join(f"v({n})" for n in nodes[i:i + 50]))


def main(argv):
    if argv and argv[0] == "--saves":
        prefix = argv[3] if len(argv) == 4 and argv[2] == "--prefix" else ""
        if len(argv) not in (2, 4):
            fail("usage: stress.py --saves LISTING [--prefix P]")
        saves(argv[1], prefix)
        return
    args, opts = [], {"--limit": "1.6", "--report": "", "--prefix": ""}
    early = None
    i = 0
    while i < len(argv):
        a = argv[i]
        if a == "--early":
            early = (float(argv[i + 1]), float(argv[i + 2]))
            i += 3
        elif a in opts:
            opts[a] = argv[i + 1]
            i += 2
        else:
            args.append(a)
            i += 1
    if len(args) != 4:
        fail("usage: stress.py LISTING RAW T0 T1 [--early T0 T1] [--limit V] [--report FILE] [--prefix P]")
    listing, raw, t0, t1 = args[0], args[1], float(args[2]), float(args[3])
    limit = float(opts["--limit"])
    devs = devices(listing, opts["--prefix"])
    if not devs:
        fail(f"{listing}: no sg13_lv MOS device")
    t, data, col = read_raw(raw)
    rows, span = window_figures(devs, t, data, col, t0, t1, limit)
    vmax = max(max(r[2]) for r in rows)
    over = sum(1 for r in rows if max(r[2]) > limit)
    fwd = max(r[4] for r in rows)
    print(f"dev_count = {len(rows)}")
    print(f"window_ns = {span * 1e9:.3f}")
    print(f"dev_vmax_v = {vmax:.4f}")
    print(f"dev_over_limit = {over}")
    print(f"dev_fwd_max_v = {fwd:.4f}")
    if early:
        erows, _ = window_figures(devs, t, data, col, early[0], early[1], limit)
        print(f"dev_vmax_early_v = {max(max(r[2]) for r in erows):.4f}")
        print(f"dev_fwd_max_early_v = {max(r[4] for r in erows):.4f}")
    if opts["--report"]:
        with open(opts["--report"], "w") as f:
            f.write(f"# terminal voltages of {len(rows)} MOS devices from {t0 * 1e9:.3f} to "
                    f"{t1 * 1e9:.3f} ns against {limit} V (benches/loop/stress.py)\n")
            f.write("# device type " + " ".join(QUANT) + " share_over fwd_bias\n")
            for r in sorted(rows, key=lambda r: -max(r[2]))[:40]:
                f.write(f"{r[0]} {r[1]} " + " ".join(f"{x:.4f}" for x in r[2])
                        + f" {r[3]:.4f} {r[4]:.4f}\n")
            f.write("# largest figure and forward bias of each block (first two name levels)\n")
            blocks = {}
            for r in rows:
                key = ".".join(r[0].split(".")[:2])
                b = blocks.setdefault(key, [0.0, -9.0, 0])
                b[0] = max(b[0], max(r[2]))
                b[1] = max(b[1], r[4])
                b[2] += 1
            for key in sorted(blocks):
                b = blocks[key]
                f.write(f"block {key} devices {b[2]} vmax {b[0]:.4f} fwd {b[1]:.4f}\n")


if __name__ == "__main__":
    main(sys.argv[1:])
