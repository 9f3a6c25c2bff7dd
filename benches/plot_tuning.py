#!/usr/bin/env python3
"""plot_tuning.py CORNER - tuning curves of the 16 bands from the osc bench's design run.

Reads doc/results/osc-CORNER.txt (f_bBB_v0MMM = frequency in MHz of band BB at vtune MMM mV,
written by `bash benches/run_deck.sh osc CORNER`) and draws doc/plots/tuning_CORNER.png with
ImageMagick's `convert` (no plotting library): frequency against vtune over the window 0.70 to
0.90 V, one line a band, and the output range's ends 500 and 1000 MHz. Fails when the file, a
band's point or `convert` is missing.
"""
import re
import shutil
import subprocess
import sys

FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
W, H = 640, 480
X0, X1, Y0, Y1 = 70, 590, 430, 40          # plot area: left, right, bottom, top (pixels)
VMIN, VMAX = 0.70, 0.90
FMIN, FMAX = 0.0, 2200.0


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_tuning.py CORNER")
    corner = sys.argv[1]
    src = f"doc/results/osc-{corner}.txt"
    try:
        text = open(src).read()
    except OSError as e:
        sys.exit(f"plot_tuning.py: {e}")
    pts = {}
    for m in re.finditer(r"^f_b(\d\d)_v(\d{4}) = ([0-9.eE+-]+)$", text, re.M):
        pts.setdefault(int(m.group(1)), []).append((int(m.group(2)) / 1000.0, float(m.group(3))))
    if sorted(pts) != list(range(16)) or any(len(p) != 3 for p in pts.values()):
        sys.exit(f"plot_tuning.py: {src} does not hold 16 bands at three points each")
    if not shutil.which("convert"):
        sys.exit("plot_tuning.py: ImageMagick's convert is missing")

    def px(v, f):
        x = X0 + (v - VMIN) / (VMAX - VMIN) * (X1 - X0)
        y = Y0 - (f - FMIN) / (FMAX - FMIN) * (Y0 - Y1)
        return f"{x:.1f},{y:.1f}"

    draw = []
    # grid and axes
    draw += ["-stroke", "#dddddd", "-strokewidth", "1", "-fill", "none"]
    for f in range(0, 2201, 200):
        draw += ["-draw", f"line {px(VMIN, f)} {px(VMAX, f)}"]
    for k in range(5):
        v = VMIN + k * 0.05
        draw += ["-draw", f"line {px(v, FMIN)} {px(v, FMAX)}"]
    draw += ["-stroke", "#cc0000", "-strokewidth", "1"]
    for f in (500, 1000):
        draw += ["-draw", f"line {px(VMIN, f)} {px(VMAX, f)}"]
    draw += ["-stroke", "black", "-draw", f"rectangle {X0},{Y1} {X1},{Y0}"]
    # one line a band
    for b in range(16):
        p = sorted(pts[b])
        shade = 40 + b * 10
        draw += ["-stroke", f"rgb(0,{shade},{255 - shade})", "-strokewidth", "2", "-fill", "none",
                 "-draw", "polyline " + " ".join(px(v, f) for v, f in p)]
    # labels
    draw += ["-stroke", "none", "-fill", "black", "-font", FONT, "-pointsize", "12"]
    for f in range(0, 2201, 400):
        x, y = px(VMIN, f).split(",")
        draw += ["-draw", f"text {float(x) - 40:.0f},{float(y) + 4:.0f} '{f}'"]
    for k in range(5):
        v = VMIN + k * 0.05
        x, y = px(v, FMIN).split(",")
        draw += ["-draw", f"text {float(x) - 12:.0f},{float(y) + 18:.0f} '{v:.2f}'"]
    for b in (0, 15):
        v, f = max(pts[b])
        x, y = px(v, f).split(",")
        draw += ["-draw", f"text {float(x) + 4:.0f},{float(y) + 4:.0f} 'b{b}'"]
    draw += ["-draw", f"text {X0},{H - 12} 'vtune (V)'",
             "-draw", f"text 8,{Y1 - 14} 'f (MHz)'",
             "-fill", "#cc0000", "-draw", f"text {X1 - 150},{Y1 - 14} 'output range 500 to 1000 MHz'",
             "-fill", "black",
             "-draw", f"text {X0 + 90},{Y1 - 14} 'tuning curves at {corner} (osc bench, schematic)'"]
    out = f"doc/plots/tuning_{corner}.png"
    subprocess.run(["convert", "-size", f"{W}x{H}", "xc:white", *draw, "-strip", "-colors", "64", "PNG8:" + out],
                   check=True)
    print(f"plot_tuning.py: wrote {out} from {src}")


if __name__ == "__main__":
    main()
