#!/usr/bin/env python3
"""plot_model.py - the loop model's two plots, drawn with ImageMagick's `convert` (no plotting library).

  plot_model.py lock TRACE OUT.png LABEL    lock transient from `surfclock_model run ... --trace TRACE`:
                                            output frequency (MHz) and vtune (V) against time (us),
                                            lock shown as a bar under the time axis
  plot_model.py noise TABLE OUT.png LABEL   output phase noise by source from `surfclock_model noise`
                                            (its `# f_hz total <src>...` table), dBc/Hz against offset
  plot_model.py startup TRACE OUT.png LABEL the start-up from reset (make startup): output frequency,
                                            vtune, the band and the logic's pins against time, from
                                            reset to 2 us after out_en rises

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


def read_trace(path):
    """The columns of a `surfclock_model run --trace` file by name (its `# t_s ...` header line)."""
    names = None
    try:
        for line in open(path):
            if line.startswith("# t_s "):
                names = line[1:].split()
                break
    except OSError as e:
        fail(str(e))
    if not names:
        fail(f"{path}: no '# t_s ...' header line")
    for need in ("t_s", "vtune_v", "vctrl_v", "f_out_hz", "lock"):
        if need not in names:
            fail(f"{path}: no column {need} in its header")
    rows = read_rows(path, len(names))
    return {n: [r[k] for r in rows] for k, n in enumerate(names)}


def render(draw, out, w=W, h=H):
    if not shutil.which("convert"):
        fail("ImageMagick's convert is missing")
    subprocess.run(["convert", "-size", f"{w}x{h}", "xc:white", *draw, "-strip", "-colors", "64", "PNG8:" + out],
                   check=True)
    print(f"plot_model.py: wrote {out}")


def plot_lock(trace, out, label):
    c = read_trace(trace)
    rows = list(zip(c["t_s"], c["vtune_v"], c["vctrl_v"], c["f_out_hz"], c["lock"]))  # t vtune vctrl f_out lock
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


def segments(t, x):
    """(start, end) spans where x is high, on the trace's own edges."""
    segs, start = [], None
    for ti, xi in zip(t, x):
        if xi > 0.5 and start is None:
            start = ti
        if xi < 0.5 and start is not None:
            segs.append((start, ti))
            start = None
    if start is not None:
        segs.append((start, t[-1]))
    return segs


def plot_startup(trace, out, label):
    c = read_trace(trace)
    pins = ["rst_ref_n", "preset_en", "div_rst", "pfd_en", "cal_done", "lock", "out_en"]
    for need in ["band", "search_phase", "search_count"] + pins:
        if need not in c:
            fail(f"{trace}: no column {need} (a trace of surfclock_model run with the logic's pins)")
    t_all = [x * 1e6 for x in c["t_s"]]
    oe = [ti for ti, x in zip(t_all, c["out_en"]) if x > 0.5]
    if not oe:
        fail(f"{trace}: out_en never rises: no start-up to plot")
    t_end = math.ceil(oe[0] + 2.0)
    keep = [i for i, ti in enumerate(t_all) if ti <= t_end]
    t = [t_all[i] for i in keep]
    col = {k: [v[i] for i in keep] for k, v in c.items()}
    f = [x * 1e-6 for x in col["f_out_hz"]]
    v = col["vtune_v"]
    b = col["band"]
    w, h = 720, 700
    x0, x1 = 110, 690
    xt = nice_ticks(0, t_end, 8)
    draw = []
    # the search's counting windows, shaded behind the three analog panels
    counting = segments(t, [1 if p == 2 else 0 for p in col["search_phase"]])
    p1 = Panel(x0, x1, 210, 50, 0, t_end, 0, 1200)
    p2 = Panel(x0, x1, 350, 230, 0, t_end, 0, 1.2)
    p3 = Panel(x0, x1, 470, 370, 0, t_end, 0, 15)
    draw += ["-stroke", "none", "-fill", "#eeeeff"]
    for a, e in counting:
        for p in (p1, p2, p3):
            xa, _ = p.px(a, 0)
            xb, _ = p.px(e, 0)
            draw += ["-draw", f"rectangle {xa:.1f},{p.y1} {xb:.1f},{p.y0}"]
    p1.frame(draw, xt, [0, 200, 400, 600, 800, 1000, 1200], lambda x: f"{x:g}", lambda y: f"{y:g}", "f_out (MHz)")
    # each window's band and count (the count read after its last cycle)
    for a, e in counting:
        i = t.index(e)
        xa, _ = p1.px(a, 0)
        draw += ["-stroke", "none", "-fill", "#333366", "-font", FONT, "-pointsize", "10",
                 "-draw", f"text {xa + 3:.0f},{p1.y0 - 6} 'b{b[i - 1]:.0f}: {col['search_count'][i]:.0f}'"]
    p1.line(draw, [0, t_end], [1000, 1000], "#88aa88", 1)
    p1.line(draw, t, f, "#0044cc")
    p2.frame(draw, xt, [0, 0.4, 0.8, 1.2], lambda x: f"{x:g}", lambda y: f"{y:.1f}", "vtune (V)")
    for y in (0.7, 0.9):
        p2.line(draw, [0, t_end], [y, y], "#88aa88", 1)
    p2.line(draw, t, v, "#cc0000")
    p3.frame(draw, xt, [0, 4, 8, 12, 15], lambda x: f"{x:g}", lambda y: f"{y:g}", "band")
    # the band as steps
    bx, by = [t[0]], [b[0]]
    for i in range(1, len(t)):
        if b[i] != b[i - 1]:
            bx += [t[i], t[i]]
            by += [b[i - 1], b[i]]
    bx.append(t[-1]), by.append(b[-1])
    p3.line(draw, bx, by, "#008800")
    # the logic's pins as bars, one a row
    y = 490
    draw += ["-stroke", "black", "-strokewidth", "1", "-fill", "none",
             "-draw", f"rectangle {x0},{y - 4} {x1},{y + 14 * len(pins) + 2}"]
    for k, name in enumerate(pins):
        yy = y + 14 * k
        draw += ["-stroke", "none", "-fill", "#aa6600"]
        for a, e in segments(t, col[name]):
            xa, _ = p3.px(a, 0)
            xb, _ = p3.px(e, 0)
            draw += ["-draw", f"rectangle {xa:.1f},{yy} {max(xb, xa + 1):.1f},{yy + 9}"]
        draw += ["-fill", "black", "-font", FONT, "-pointsize", "11", "-draw", f"text 20,{yy + 9} '{name}'"]
    yb = y + 14 * len(pins) + 2
    draw += ["-stroke", "none", "-fill", "black", "-font", FONT, "-pointsize", "11"]
    for x in xt:
        a, _ = p3.px(x, 0)
        draw += ["-draw", f"text {a - 8:.0f},{yb + 15} '{x:g}'"]
    draw += ["-draw", f"text {(x0 + x1) // 2 - 60},{yb + 32} 't (us from reset)'",
             "-fill", "#6666aa", "-draw", f"text {x0},{yb + 50} 'shaded: the windows in which the band search counts fb (64 reference cycles each)'",
             "-fill", "black", "-pointsize", "12", "-draw", f"text {x0},30 'start-up from reset: {label}'"]
    render(draw, out, w, h)


def main():
    kinds = {"lock": plot_lock, "noise": plot_noise, "startup": plot_startup}
    if len(sys.argv) != 5 or sys.argv[1] not in kinds:
        sys.exit(__doc__)
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3], sys.argv[4])


if __name__ == "__main__":
    main()
