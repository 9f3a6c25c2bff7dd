#!/usr/bin/env python3
"""plot_model.py - the loop model's two plots, drawn with ImageMagick's `convert` (no plotting library).

  plot_model.py lock TRACE OUT.png LABEL    lock transient from `surfclock_model run ... --trace TRACE`:
                                            output frequency (MHz) and vtune (V) against time (us),
                                            lock shown as a bar under the time axis
  plot_model.py noise TABLE OUT.png LABEL   output phase noise by source from `surfclock_model noise`
                                            (its `# f_hz total <src>...` table), dBc/Hz against offset

LABEL names the run that made the data (parameter file, corner, "model"). Fails when a file is
missing or garbled or `convert` is missing.
"""
import math
import shutil
import subprocess
import sys

FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
W, H = 640, 480
COLOURS = ["black", "#0044cc", "#cc0000", "#008800", "#aa6600", "#8800aa", "#008888", "#666666", "#cc00cc"]


def fail(msg):
    sys.exit("plot_model.py: " + msg)


def nice_ticks(lo, hi, n=5):
    span = hi - lo
    step = 10 ** math.floor(math.log10(span / n))
    for m in (1, 2, 5, 10):
        if span / (m * step) <= n:
            step *= m
            break
    t = math.ceil(lo / step) * step
    out = []
    while t <= hi + 1e-12 * span:
        out.append(t)
        t += step
    return out


class Panel:
    def __init__(self, x0, x1, y0, y1, xlo, xhi, ylo, yhi, xlog=False):
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1
        self.xlo, self.xhi, self.ylo, self.yhi, self.xlog = xlo, xhi, ylo, yhi, xlog

    def px(self, x, y):
        if self.xlog:
            u = (math.log10(x) - math.log10(self.xlo)) / (math.log10(self.xhi) - math.log10(self.xlo))
        else:
            u = (x - self.xlo) / (self.xhi - self.xlo)
        v = (min(max(y, self.ylo), self.yhi) - self.ylo) / (self.yhi - self.ylo)
        return self.x0 + u * (self.x1 - self.x0), self.y0 - v * (self.y0 - self.y1)

    def frame(self, draw, xticks, yticks, xfmt, yfmt, ylabel, xlabel=None):
        draw += ["-stroke", "#dddddd", "-strokewidth", "1", "-fill", "none"]
        for x in xticks:
            a, _ = self.px(x, self.ylo)
            draw += ["-draw", f"line {a:.1f},{self.y0} {a:.1f},{self.y1}"]
        for y in yticks:
            _, b = self.px(self.xlo, y)
            draw += ["-draw", f"line {self.x0},{b:.1f} {self.x1},{b:.1f}"]
        draw += ["-stroke", "black", "-draw", f"rectangle {self.x0},{self.y1} {self.x1},{self.y0}"]
        draw += ["-stroke", "none", "-fill", "black", "-font", FONT, "-pointsize", "11"]
        for y in yticks:
            _, b = self.px(self.xlo, y)
            draw += ["-draw", f"text {self.x0 - 52},{b + 4:.0f} '{yfmt(y)}'"]
        if xlabel is not None:
            for x in xticks:
                a, _ = self.px(x, self.ylo)
                draw += ["-draw", f"text {a - 14:.0f},{self.y0 + 15} '{xfmt(x)}'"]
            draw += ["-draw", f"text {(self.x0 + self.x1) // 2 - 40},{self.y0 + 32} '{xlabel}'"]
        draw += ["-draw", f"text {self.x0 + 6},{self.y1 + 14} '{ylabel}'"]

    def line(self, draw, xs, ys, colour, width=2):
        pts = " ".join("%.1f,%.1f" % self.px(x, y) for x, y in zip(xs, ys))
        draw += ["-stroke", colour, "-strokewidth", str(width), "-fill", "none", "-draw", "polyline " + pts]


def read_rows(path, ncols):
    rows = []
    try:
        for ln, line in enumerate(open(path), 1):
            s = line.split("#")[0].split()
            if not s or "=" in s:  # blank, a comment, or a `name = number` figure
                continue
            try:
                r = [float(x) for x in s]
            except ValueError:
                fail(f"{path}:{ln}: not numbers")
            if len(r) != ncols:
                fail(f"{path}:{ln}: {len(r)} columns, {ncols} expected")
            rows.append(r)
    except OSError as e:
        fail(str(e))
    if len(rows) < 2:
        fail(f"{path}: fewer than two rows")
    return rows


def render(draw, out):
    if not shutil.which("convert"):
        fail("ImageMagick's convert is missing")
    subprocess.run(["convert", "-size", f"{W}x{H}", "xc:white", *draw, "-strip", "-colors", "64", "PNG8:" + out],
                   check=True)
    print(f"plot_model.py: wrote {out}")


def plot_lock(trace, out, label):
    rows = read_rows(trace, 6)  # t vtune vctrl f_out lock band
    t = [r[0] * 1e6 for r in rows]
    f = [r[3] * 1e-6 for r in rows]
    v = [r[1] for r in rows]
    draw = []
    top = Panel(80, 600, 230, 50, 0, t[-1], 0, max(f) * 1.1)
    top.frame(draw, nice_ticks(0, t[-1]), nice_ticks(0, max(f) * 1.1), lambda x: f"{x:g}", lambda y: f"{y:g}", "f_out (MHz)")
    top.line(draw, t, f, "#0044cc")
    bot = Panel(80, 600, 410, 250, 0, t[-1], 0, max(1.2, max(v)))
    bot.frame(draw, nice_ticks(0, t[-1]), nice_ticks(0, max(1.2, max(v))), lambda x: f"{x:g}", lambda y: f"{y:.1f}", "vtune (V)", "t (us)")
    bot.line(draw, t, v, "#cc0000")
    for y in (0.7, 0.9):
        bot.line(draw, [0, t[-1]], [y, y], "#88aa88", 1)
    # lock as a bar under the plot
    segs, start = [], None
    for r in rows:
        if r[4] > 0.5 and start is None:
            start = r[0] * 1e6
        if r[4] < 0.5 and start is not None:
            segs.append((start, r[0] * 1e6))
            start = None
    if start is not None:
        segs.append((start, t[-1]))
    draw += ["-stroke", "none", "-fill", "#008800"]
    for a, b in segs:
        xa, _ = bot.px(a, 0)
        xb, _ = bot.px(b, 0)
        draw += ["-draw", f"rectangle {xa:.1f},452 {xb:.1f},460"]
    draw += ["-fill", "black", "-font", FONT, "-pointsize", "11", "-draw", "text 20,460 'lock'",
             "-pointsize", "12", "-draw", f"text 80,30 'lock transient from reset: {label}'"]
    render(draw, out)


def plot_noise(table, out, label):
    names = None
    try:
        for line in open(table):
            if line.startswith("# f_hz"):
                names = line[1:].split()[1:]
    except OSError as e:
        fail(str(e))
    if not names:
        fail(f"{table}: no '# f_hz total <src>...' header")
    rows = read_rows(table, len(names) + 1)
    f = [r[0] for r in rows]
    lo = max(-180.0, math.floor(min(min(r[1:]) for r in rows) / 10) * 10)
    hi = math.ceil(max(max(r[1:]) for r in rows) / 10) * 10 + 10
    draw = []
    p = Panel(80, 600, 420, 50, f[0], f[-1], lo, hi, xlog=True)
    dec = [10 ** k for k in range(math.ceil(math.log10(f[0])), math.floor(math.log10(f[-1])) + 1)]
    p.frame(draw, dec, list(range(int(lo), int(hi) + 1, 10)), lambda x: f"{x:.0e}", lambda y: f"{y:g}", "L(f) (dBc/Hz)", "offset (Hz)")
    for k, name in enumerate(names):
        p.line(draw, f, [r[k + 1] for r in rows], COLOURS[k % len(COLOURS)], 3 if k == 0 else 2)
        draw += ["-stroke", "none", "-fill", COLOURS[k % len(COLOURS)], "-font", FONT, "-pointsize", "11",
                 "-draw", f"text {520},{70 + 14 * k} '{name}'"]
    draw += ["-fill", "black", "-pointsize", "12", "-draw", f"text 80,30 'output phase noise by source, closed loop: {label}'"]
    render(draw, out)


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in ("lock", "noise"):
        sys.exit(__doc__)
    (plot_lock if sys.argv[1] == "lock" else plot_noise)(sys.argv[2], sys.argv[3], sys.argv[4])


if __name__ == "__main__":
    main()
