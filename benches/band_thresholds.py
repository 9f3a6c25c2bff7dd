#!/usr/bin/env python3
"""band_thresholds.py [FILE ...] - the band search's count thresholds (rtl/sc_band_search.sv) from
the osc bench's runs: each FILE is an osc result (doc/results/osc-*.txt: the corners, the crossings
and the temperature and supply ends, every point), read for f_bBB_v0700, _v0800 and _v0900 of
every band. Prints, each with the run where its worst fell:

  BAND0_MIN  = ceil(64 / r0),   r0  = the least band-0 f(0.90) / f(0.80)
  BAND15_MAX = floor(64 / r15), r15 = the greatest band-15 f(0.70) / f(0.80)
  CHECK_HI[b] = floor(128 s / (1 + s)), s = the least f(b) / f(b+1) at 0.80 V (b < 15)
  CHECK_LO[b] = ceil(128 / (1 + s)),    s = the least f(b-1) / f(b) at 0.80 V (b > 0)
  (CHECK_LO[0] = BAND0_MIN, CHECK_HI[15] = BAND15_MAX)

and the two packed parameters as SystemVerilog literals (band b in bits [8b+7:8b]). The window
counts 64 fb edges at the target, the preset is 0.80 V and the window 0.70 to 0.90 V. Fails on a
file without every band at the three points, or on a figure that is not a number.
Default FILEs: every doc/results/osc-*.txt but the load check's. Run from the repository's root.
"""
import glob
import math
import re
import sys

BANDS = 16


def read(path):
    f = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^f_b(\d\d)_v(0700|0800|0900)\s*=\s*(\S+)\s*$", line)
            if m:
                v = float(m.group(3))  # ValueError on a garbled figure
                if not math.isfinite(v) or v <= 0:
                    raise ValueError(f"{path}: {line.strip()} is not a frequency")
                f[(int(m.group(1)), int(m.group(2)))] = v
    miss = [(b, p) for b in range(BANDS) for p in (700, 800, 900) if (b, p) not in f]
    if miss:
        raise ValueError(f"{path}: no f_b{miss[0][0]:02d}_v{miss[0][1]:04d} (every point is needed)")
    return f


def name(path):
    return re.sub(r"^.*osc-(.*)\.txt$", r"\1", path)


def thresholds(runs):
    """runs: {name: table}; returns (band0_min, band15_max, lo[16], hi[16], notes)."""
    r0 = min((t[(0, 900)] / t[(0, 800)], n) for n, t in runs.items())
    r15 = max((t[(15, 700)] / t[(15, 800)], n) for n, t in runs.items())
    b0 = math.ceil(64 / r0[0])
    b15 = math.floor(64 / r15[0])
    steps = [min((t[(b, 800)] / t[(b + 1, 800)], n) for n, t in runs.items()) for b in range(BANDS - 1)]
    hi = [math.floor(128 * s / (1 + s)) for s, _ in steps] + [b15]
    lo = [b0] + [math.ceil(128 / (1 + s)) for s, _ in steps]
    notes = [f"band 0 f(0.90)/f(0.80) least {r0[0]:.4f} ({r0[1]}): BAND0_MIN = ceil({64 / r0[0]:.2f}) = {b0}",
             f"band 15 f(0.70)/f(0.80) greatest {r15[0]:.4f} ({r15[1]}): BAND15_MAX = floor({64 / r15[0]:.2f}) = {b15}"]
    for b, (s, n) in enumerate(steps):
        notes.append(f"step {b}|{b + 1} least {s:.4f} ({n})")
    return b0, b15, lo, hi, notes


def packed(vals):
    return "{" + ", ".join(f"8'd{v}" for v in reversed(vals)) + "}"


def main(argv):
    paths = argv[1:] or sorted(p for p in glob.glob("doc/results/osc-*.txt") if "loadcheck" not in p)
    if not paths:
        print("band_thresholds.py: no osc results", file=sys.stderr)
        return 1
    try:
        runs = {name(p): read(p) for p in paths}
    except (OSError, ValueError) as e:
        print(f"band_thresholds.py: {e}", file=sys.stderr)
        return 1
    b0, b15, lo, hi, notes = thresholds(runs)
    print(f"# from {len(runs)} osc runs: {' '.join(sorted(runs))}")
    for n in notes:
        print("# " + n)
    print(f"BAND0_MIN = {b0}")
    print(f"BAND15_MAX = {b15}")
    for b in range(BANDS):
        print(f"# band {b:2d}: check {lo[b]} to {hi[b]}")
    print(f"CHECK_LO = {packed(lo)}")
    print(f"CHECK_HI = {packed(hi)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
