#!/usr/bin/env python3
"""startup.py - the start-up from reset as a timed sequence, from a trace of the loop model with the
Verilated logic (`surfclock_model run PARAMS --n N --trace TRACE`, one line a reference edge after
the logic has taken it: the pins and the sequencer's and the band search's flops, Logic::probe in model/logic.cpp).

  startup.py TRACE RUN_OUTPUT COMMAND

prints (make startup writes it to doc/results/startup-CORNER.txt):
  - the events in order, as a Markdown table: the reset's release, the end of the wait, each search
    window (its band, its settling, its 64 counting cycles and its count, the SAR's decision), the
    band kept, cal_done, the divider's reset and its release with pfd_en and the preset's opening,
    lock and out_en; each at its reference edge (edge k at k reference periods from reset), in us,
    and in reference cycles from the row before;
  - the figures, `name = number` a line;
  - RUN_OUTPUT's own figures (lock_us, band, ...) as comments, and a check that its lock_us and band
    are the trace's.
COMMAND is the command that made the trace (it goes into the header).

Every step is found on the trace; one that is missing (no lock, a search that did not end, a pin
that never moved) fails the script, as does a trace without the logic's columns.
"""
import datetime
import sys

SEQ = ["WAIT", "SEARCH", "DIVRST", "CLOSED", "HOLD", "FAIL", "PDENTER", "PD"]
TARGET = 64  # the window's count at N fref (sc_band_search.sv: TARGET = WINDOW)
NEED = ["t_s", "vtune_v", "f_out_hz", "lock", "band", "pfd_en", "preset_en", "div_rst", "out_en", "cal_done",
        "cal_fail", "ndiv", "rst_n", "rst_ref_n", "seq_state", "search_phase", "search_step", "search_count", "search_rpt"]


def fail(msg):
    sys.exit("startup.py: " + msg)


def read_trace(path):
    names, rows, head = None, [], []
    try:
        for ln, line in enumerate(open(path), 1):
            if line.startswith("#"):
                head.append(line.rstrip("\n"))
                if line.startswith("# t_s "):
                    names = line[1:].split()
                continue
            s = line.split()
            if not s:
                continue
            if names is None:
                fail(f"{path}:{ln}: data before the '# t_s ...' header")
            if len(s) != len(names):
                fail(f"{path}:{ln}: {len(s)} columns, {len(names)} in the header")
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                fail(f"{path}:{ln}: not numbers")
    except OSError as e:
        fail(str(e))
    if names is None:
        fail(f"{path}: no '# t_s ...' header line")
    missing = [n for n in NEED if n not in names]
    if missing:
        fail(f"{path}: no column {', '.join(missing)} (a trace of surfclock_model run with the logic's pins and flops)")
    if len(rows) < 10:
        fail(f"{path}: fewer than ten reference edges")
    return head, [dict(zip(names, r)) for r in rows]


def read_run(path):
    figs = {}
    try:
        for line in open(path):
            if "=" in line and not line.startswith("#"):
                k, v = line.split("=", 1)
                figs[k.strip()] = float(v)
    except (OSError, ValueError) as e:
        fail(f"{path}: {e}")
    for k in ("lock_us", "band", "vtune_lock_v", "cal_fail", "lol"):
        if k not in figs:
            fail(f"{path}: no {k} line (the output of surfclock_model run)")
    return figs


def first(rows, pred, start=0, what=""):
    for i in range(start, len(rows)):
        if pred(rows[i], rows[i - 1] if i > 0 else None):
            return i
    fail(f"the trace never shows {what}")


def rise(col):
    return lambda r, p: p is not None and r[col] > 0.5 and p[col] < 0.5


def fall(col):
    return lambda r, p: p is not None and r[col] < 0.5 and p[col] > 0.5


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    head, rows = read_trace(sys.argv[1])
    run = read_run(sys.argv[2])
    cmd = sys.argv[3]
    # reference period from the trace's edges (the first edge at one period from reset)
    tref = (rows[-1]["t_s"] - rows[0]["t_s"]) / (len(rows) - 1)
    if abs(rows[0]["t_s"] - tref) > 1e-3 * tref:
        fail("the trace's first edge is not one reference period from reset (the reference moved or left?)")
    edge = [round(r["t_s"] / tref) for r in rows]
    if any(edge[i] != edge[0] + i for i in range(len(edge))):
        fail("the trace's edges are not one a reference period (the reference moved or left)")

    events = []  # (row index, event, detail, row shown: its band, f_out and vtune)

    def ev(i, name, detail="", shown=None):
        events.append((i, name, detail, i if shown is None else shown))

    # reset: rst_n low from t = 0 (the model raises it just after a reference edge), then the
    # reference domain's reset synchroniser
    if rows[0]["rst_n"] > 0.5:
        fail("rst_n high at the first reference edge: not a start from reset")
    i_rn = first(rows, rise("rst_n"), 1, "rst_n rising")
    ev(i_rn, "rst_n released (just after this edge)", "preset_en 1, pfd_en 0, out_en 0, div_rst 1 from reset")
    i_rst = first(rows, rise("rst_ref_n"), i_rn, "the reference domain's release from reset")
    ev(i_rst, "reference domain out of reset (two synchroniser flops)", "")
    i = first(rows, fall("div_rst"), i_rst, "div_rst falling after the reset")
    ev(i, "div_rst falls: the divider runs through the wait", "preset closed, PFD off")
    i_search = first(rows, lambda r, p: p is not None and r["seq_state"] == 1 and p["seq_state"] == 0, i_rst,
                     "the sequencer leaving WAIT for SEARCH")
    ev(i_search, "end of the wait (sequencer WAIT -> SEARCH)", "search started")
    # the search's windows: settling (phase 1), counting (phase 2), the count after the last cycle
    win = []
    i = i_search
    while True:
        i_set = first(rows, lambda r, p: r["search_phase"] == 1 and (p is None or p["search_phase"] != 1), i,
                      "a search window's settling")
        i_cnt = first(rows, lambda r, p: r["search_phase"] == 2 and p["search_phase"] != 2, i_set, "a window's counting")
        i_end = first(rows, lambda r, p: r["search_phase"] != 2 and p["search_phase"] == 2, i_cnt, "a window's end")
        band = int(rows[i_end - 1]["band"])
        step = int(rows[i_end - 1]["search_step"])
        rpt = int(rows[i_end - 1]["search_rpt"])
        count = int(rows[i_end]["search_count"])
        win.append((i_set, i_cnt, i_end, band, step, count, rpt))
        done = rows[i_end]["search_phase"] == 0
        if step == 4 and done:
            break
        if len(win) > 12:
            fail("more than twelve search windows: the search did not end")
        i = i_end
    for k, (i_set, i_cnt, i_end, band, step, count, rpt) in enumerate(win, 1):
        what = ("SAR bit %d" % (3 - step)) if step < 4 else "the neighbour check, b* read again"
        if rpt:
            what += ", a repeat of a window the reference left"
        ev(i_set, f"window {k} ({what}): band {band}, settling", f"{edge[i_cnt] - edge[i_set]} cycles of settling")
        ev(i_cnt, f"window {k}: counting fb on band {band}", f"{edge[i_end] - edge[i_cnt]} cycles counted")
        nxt = int(rows[i_end]["band"])
        if step < 4:
            dec = f"count {count} {'>=' if count >= TARGET else '<'} {TARGET}: " + \
                  (f"bit {3 - step} kept" if count >= TARGET else f"bit {3 - step} cleared") + f"; next trial band {nxt}"
        else:
            up = [w[5] for w in win[:-1] if w[3] == band + 1]
            other = f"band {band + 1}'s {up[-1]}" if up else f"no band {band + 1} read"
            dec = f"count {count} against {other}: band {nxt} kept (the count nearest {TARGET})"
        # shown: the window's last counting edge (its band and frequency; the next row moves the band)
        ev(i_end, f"window {k}: band {band} counted {count}", dec, i_end - 1)
    i_kept = win[-1][2]
    band_kept = int(rows[i_kept]["band"])
    # the count of the band kept: its last window's
    cnt_kept = [w[5] for w in win if w[3] == band_kept][-1]
    i_cd = first(rows, rise("cal_done"), i_kept, "cal_done rising")
    if rows[i_cd]["cal_fail"] > 0.5:
        fail(f"cal_fail at edge {edge[i_cd]}: no start-up to time")
    ev(i_cd, "cal_done rises; div_rst rises (the divider's reset)" if rows[i_cd]["div_rst"] > 0.5 and rows[i_cd - 1]["div_rst"] < 0.5
       else "cal_done rises", f"band {band_kept} kept, count {cnt_kept}")
    if not (rows[i_cd]["div_rst"] > 0.5):
        i = first(rows, rise("div_rst"), i_cd, "div_rst rising after the search")
        ev(i, "div_rst rises (the divider's reset)")
    i_rel = first(rows, rise("pfd_en"), i_cd, "pfd_en rising")
    r, p = rows[i_rel], rows[i_rel - 1]
    together = r["div_rst"] < 0.5 and p["div_rst"] > 0.5 and r["preset_en"] < 0.5 and p["preset_en"] > 0.5
    if not together:
        fail(f"edge {edge[i_rel]}: div_rst's fall, pfd_en's rise and the preset's opening are not on one edge")
    ev(i_rel, "div_rst falls, pfd_en rises, preset_en falls: the loop closes", "the divider's aligned release")
    i_lock = first(rows, rise("lock"), i_rel, "lock rising")
    ev(i_lock, "lock rises", "64 consecutive cycles with pwin's flag clear, counted after 3 closed cycles of qualification")
    i_oe = first(rows, rise("out_en"), i_lock, "out_en rising")
    ev(i_oe, "out_en rises: the PLL's clock at clk_out", "")
    if any(rows[j]["lock"] < 0.5 for j in range(i_lock, len(rows))):
        fail("lock falls after it rose: not a start-up to one lock")

    events.sort(key=lambda e: (e[0], 0))
    out = []
    out.append("# start-up from reset to lock: " + cmd)
    out.append("# generated by make startup on %s (model/startup.py on the trace of the command above); model with the"
               % datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"))
    out.append("# Verilated logic (rtl/*.sv), one trace line a reference edge; times from reset (t = 0), edge k at")
    out.append("# k reference periods (%.4g ns); cycles: reference cycles from the row before; band, f_out and" % (tref * 1e9))
    out.append("# vtune at that edge (a window's count: at its last counting edge, before the band moves)")
    for h in head[:1]:
        out.append("# trace: " + h.lstrip("# "))
    out.append("")
    out.append("| event | edge | t (us) | cycles | band | f_out (MHz) | vtune (V) | detail |")
    out.append("|---|---|---|---|---|---|---|---|")
    out.append("| reset: rst_n low | 0 | 0.00 | | %d | | | the model's start: the filter's nodes at 0 V, the ring running (the bias's start-up is not modelled) |" % rows[0]["band"])
    prev = None
    for i, name, detail, shown in events:
        r = rows[shown]
        cyc = str(edge[i]) if prev is None else str(edge[i] - edge[prev])
        out.append("| %s | %d | %.2f | %s | %d | %.1f | %.4f | %s |" % (name, edge[i], rows[i]["t_s"] * 1e6, cyc, r["band"],
                                                                     r["f_out_hz"] * 1e-6, r["vtune_v"], detail))
        prev = i
    out.append("")
    lock_us = rows[i_lock]["t_s"] * 1e6
    figs = [
        ("rst_n_release_edge", edge[i_rn]),
        ("ref_domain_release_edge", edge[i_rst]),
        ("wait_cycles", edge[i_search] - edge[i_rst]),
        ("search_windows", len(win)),
        ("search_cycles", edge[i_kept] - edge[i_search]),
        ("search_end_us", rows[i_kept]["t_s"] * 1e6),
        ("band_kept", band_kept),
        ("count_kept", cnt_kept),
        ("cal_done_us", rows[i_cd]["t_s"] * 1e6),
        ("divrst_cycles", edge[i_rel] - edge[i_cd]),
        ("loop_closed_us", rows[i_rel]["t_s"] * 1e6),
        ("closed_to_lock_cycles", edge[i_lock] - edge[i_rel]),
        ("lock_us", lock_us),
        ("lock_edge", edge[i_lock]),
        ("out_en_us", rows[i_oe]["t_s"] * 1e6),
        ("f_out_at_lock_mhz", rows[i_lock]["f_out_hz"] * 1e-6),
        ("vtune_at_lock_v", rows[i_lock]["vtune_v"]),
    ]
    for k, v in figs:
        out.append(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    out.append("# surfclock_model run printed: " + ", ".join(f"{k} = {v:g}" for k, v in run.items()))
    if abs(run["lock_us"] - lock_us) > 1e-3 or int(run["band"]) != band_kept or run["cal_fail"] or run["lol"]:
        fail(f"the run's figures (lock_us {run['lock_us']:g}, band {run['band']:g}) are not the trace's "
             f"(lock at {lock_us:g} us, band {band_kept}), or it shows cal_fail or lol")
    print("\n".join(out))


if __name__ == "__main__":
    main()
