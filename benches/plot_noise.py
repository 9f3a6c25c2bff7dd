#!/usr/bin/env python3
"""plot_noise.py CORNER TABLE [LABEL] - the output phase noise by source, closed loop, as a small PNG.

Reads TABLE, what `surfclock_model noise PARAMS` printed for the corner's parameter file (its
`# f_hz total <src>...` header, one row an offset in Hz with L in dBc/Hz for the total and each
source, and `jitter_ps[_<src>] = number` lines), and draws doc/plots/phase_noise_CORNER.png with
ImageMagick's `convert` (no plotting library): L(f) of every source and the total from 10 kHz to
25 MHz on a log axis, with each source's integrated jitter in the legend. The figure is an
estimate from simulated sensitivities and device noise (the ring's impulse sensitivity function
and .noise, benches/loop/noise.sh, schematic; R1 and R3 as 4kTR; the model's loop transfer), and
its title says so; LABEL names the run that made the table (parameter file, design run or bench).
Fails when the table is missing, garbled or incomplete, or `convert` is missing.
"""
import math
import re
import shutil
import subprocess
import sys

FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
W, H = 640, 480
X0, X1, Y0, Y1 = 70, 470, 415, 55          # plot area: left, right, bottom, top (pixels)
FLO, FHI = 1e4, 25e6                       # the jitter row's band
COLOURS = ["black", "#cc0000", "#0044cc", "#008800", "#aa6600", "#8800aa", "#008888", "#666666", "#cc00cc"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(msg):
    sys.exit("plot_noise.py: " + msg)


def read_table(path):
    """(names, rows, jitter, note): rows are (f, [L of total and each source]), jitter by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        fail(str(e))
    names, rows, jitter, note = None, [], {}, ""
    for ln in lines:
        if ln.startswith("# f_hz "):
            names = ln[2:].split()[1:]
            if names[0] != "total" or len(names) < 3:
                fail(f"{path}: the header names no total and sources: {ln}")
        elif ln.startswith("#"):
            note = note or ln.lstrip("# ")
        elif re.fullmatch(r"jitter_ps(_[a-z0-9_]+)? = " + NUM, ln.strip()):
            k, v = ln.split(" = ")
            jitter[k.strip()[len("jitter_ps"):].lstrip("_") or "total"] = float(v)
        elif ln.strip():
            if names is None:
                fail(f"{path}: a row before the `# f_hz total ...` header: {ln}")
            cols = ln.split()
            if len(cols) != len(names) + 1 or not all(re.fullmatch(NUM, c) for c in cols):
                fail(f"{path}: garbled row: {ln}")
            v = [float(c) for c in cols]
            if not all(math.isfinite(x) for x in v):
                fail(f"{path}: a value that is not finite: {ln}")
            rows.append((v[0], v[1:]))
    if names is None or len(rows) < 10:
        fail(f"{path}: no `# f_hz total ...` table of ten rows or more")
    fs = [r[0] for r in rows]
    if any(b <= a for a, b in zip(fs, fs[1:])) or fs[0] > FLO * 1.01 or fs[-1] < FHI * 0.99:
        fail(f"{path}: the offsets do not rise from 10 kHz or below to 25 MHz or above")
    return names, rows, jitter, note


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py CORNER TABLE [LABEL]")
    corner, path = sys.argv[1], sys.argv[2]
    label = sys.argv[3] if len(sys.argv) == 4 else ""
    if "'" in label:
        fail("LABEL may not hold a quote")
    names, rows, jitter, note = read_table(path)
    if not shutil.which("convert"):
        fail("ImageMagick's convert is missing")
    rows = [r for r in rows if FLO * 0.999 <= r[0] <= FHI * 1.001]
    vals = [x for _, v in rows for x in v]
    lmax = 10 * math.ceil(max(vals) / 10)
    lmin = max(lmax - 80, 10 * math.floor(min(vals) / 10))

    def px(f, l):
        x = X0 + (math.log10(f) - math.log10(FLO)) / (math.log10(FHI) - math.log10(FLO)) * (X1 - X0)
        l = min(max(l, lmin), lmax)
        y = Y0 - (l - lmin) / (lmax - lmin) * (Y0 - Y1)
        return f"{x:.1f},{y:.1f}"

    draw = ["-stroke", "#dddddd", "-strokewidth", "1", "-fill", "none"]
    for d in range(4, 8):
        for m in range(1, 10):
            f = m * 10 ** d
            if FLO <= f <= FHI:
                draw += ["-draw", f"line {px(f, lmin)} {px(f, lmax)}"]
    for l in range(int(lmin), int(lmax) + 1, 10):
        draw += ["-draw", f"line {px(FLO, l)} {px(FHI, l)}"]
    draw += ["-stroke", "black", "-draw", f"rectangle {X0},{Y1} {X1},{Y0}"]
    for k, name in enumerate(names):
        draw += ["-stroke", COLOURS[k % len(COLOURS)], "-strokewidth", "3" if name == "total" else "2",
                 "-fill", "none", "-draw", "polyline " + " ".join(px(f, v[k]) for f, v in rows)]
    draw += ["-stroke", "none", "-fill", "black", "-font", FONT, "-pointsize", "12"]
    for l in range(int(lmin), int(lmax) + 1, 10):
        x, y = px(FLO, l).split(",")
        draw += ["-draw", f"text {float(x) - 38:.0f},{float(y) + 4:.0f} '{l}'"]
    for f, lab in ((1e4, "10k"), (1e5, "100k"), (1e6, "1M"), (1e7, "10M")):
        x, y = px(f, lmin).split(",")
        draw += ["-draw", f"text {float(x) - 10:.0f},{float(y) + 18:.0f} '{lab}'"]
    for k, name in enumerate(names):
        j = f"  {jitter[name]:.2f} ps" if name in jitter else ""
        draw += ["-fill", COLOURS[k % len(COLOURS)], "-draw", f"text {X1 + 12},{Y1 + 14 + 18 * k} '{name}{j}'"]
    draw += ["-fill", "black",
             "-draw", f"text {X1 + 12},{Y1 + 14 + 18 * len(names) + 8} 'rms, 10 kHz-25 MHz'",
             "-draw", f"text {X0 + 160},{Y0 + 36} 'offset (Hz)'",
             "-draw", f"text 8,{Y1 - 12} 'L (dBc/Hz)'",
             "-draw", f"text {X0},{18} 'output phase noise by source at {corner}, closed loop, 1.0 GHz (model)'",
             "-pointsize", "10",
             "-draw", f"text 8,{H - 8} 'an estimate: the ring ISF and .noise of the schematic (benches/loop/noise.sh), R1 and R3 as 4kTR'",
             "-draw", f"text {X0},{32} '{label}'"]
    out = f"doc/plots/phase_noise_{corner}.png"
    try:
        subprocess.run(["convert", "-size", f"{W}x{H}", "xc:white", *draw, "-depth", "8", "-colors", "32", out],
                       check=True)
    except (OSError, subprocess.CalledProcessError) as e:
        fail(f"convert failed: {e}")
    print(f"plot_noise.py: wrote {out} from {path} ({note})")


if __name__ == "__main__":
    main()
