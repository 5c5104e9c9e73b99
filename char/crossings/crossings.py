#!/usr/bin/env python3
"""The crossings: each block's shortest bench once at the four crossings of
char/crossings/crossings.toml, and the table of what they print (`make crossings`).

    crossings.py run OUT [--jobs N]      every crossing x bench through `signoff sim`, at most N
                                         (<= 3) at once; each run's log under OUT/runs/, and
                                         OUT/results.json: exit status, wall and CPU time, figures
    crossings.py table OUT [--doc FILE]  the table from OUT/results.json, held against the rows
                                         of signoff/pll.limits.toml and signoff/pll.toml and the
                                         architecture's budgets; writes OUT/crossings.md (and
                                         FILE); exits 1 if any run missed or crashed
                                         (with --doc: 0 once the file is written)

A run is `signoff sim char/crossings/crossings.toml BENCH --corner C --samples 0 -j 1`: the tool
writes the crossing's header (the kit's corner sections, .temp, .param vdd) and the cells. Its
CPU time is the kernel's count for the tool and its children (os.wait4). Python's standard
library only."""
import argparse
import concurrent.futures
import datetime
import glob
import json
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "char/crossings/crossings.toml"
ROWS = ["signoff/pll.limits.toml", "signoff/pll.toml"]
# longest first, so the pool ends together
BENCHES = ["dco", "buf", "pfd_locked", "div", "pfd", "bias"]
ROW_BENCH = {"pfd_locked": "pfd"}       # whose rows a bench's figures are held against
MAX_JOBS = 3

# Budgets of the architecture's block table (not rows of the sign-off): held as "plan" checks.
#   dco_core: I_tail >= 2 mA at slow, swing >= 0.6 V differential peak at slow;
#   bias_mirror: tail current +-20 % of 2.5 mA over corners (bias bench, m = 125 tail);
#   the div bench's own checks (1 = the divider counts as it should; docs/notes/div-summary.md).
PLAN = {
    "dco": [("itail_ma", 2.0, None, "mA", "I_tail >= 2 mA at slow (architecture, dco_core)"),
            ("swing_v", 0.6, None, "V", "swing >= 0.6 V diff peak at slow (architecture, dco_core)")],
    "bias": [("tail_ma_vd0p3", 2.0, 3.0, "mA", "tail 2.5 mA +-20 % (architecture, bias_mirror)"),
             ("tail_ma_vd0p6", 2.0, 3.0, "mA", "tail 2.5 mA +-20 % (architecture, bias_mirror)")],
    "div": [(k, 1, 1, "", "the div bench's own check") for k in
            ("ck2_ok", "fb_ok", "fmin_ok", "fmax_ok", "cnt_ok", "cnt_static")],
}
# figures shown beside the judged ones
SHOWN = {"dco": ["lsb_mhz", "fine_khz", "vbn_tau_us"],
         "buf": ["duty2_pct", "duty4_pct", "power_buf_mw", "edge1_ps"],
         "pfd": ["flip_after_early_ps", "flip_after_late_ps", "decision_max_ps",
                 "capture_window_ps", "power_pfd_mw"],
         "div": ["fb_delay_ps", "ck2_duty_pct", "power_div2_mw", "power_div15_mw"],
         "bias": ["vbn_v", "filter_hz", "pbias_mw"]}
SHOWN["pfd_locked"] = SHOWN["pfd"]


def git(*args):
    r = subprocess.run(["git", *args], capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else ""


def version(cmd, pattern):
    """A tool's version as it prints it, or what was not found."""
    r = subprocess.run(cmd, capture_output=True, text=True)
    m = re.search(pattern, r.stdout + r.stderr)
    return m.group(0) if m else f"{cmd[0]} (version not read)"


def clean(text):
    """No machine path in what is kept: the project's root becomes '.'."""
    return text.replace(os.getcwd() + "/", "").replace(os.getcwd(), ".")


def one(out, corner, bench):
    """One `signoff sim` run; returns its record."""
    rdir = os.path.join(out, "runs", corner, bench)
    log = rdir + ".log"
    os.makedirs(os.path.dirname(rdir), exist_ok=True)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", rdir]
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    return parse(rdir, corner, bench, p.returncode, wall, ru.ru_utime + ru.ru_stime)


def parse(rdir, corner, bench, rc, wall, cpu):
    """The record of a run from its logs."""
    log = rdir + ".log"
    text = open(log).read()
    figures, message, printed = {}, [], {}
    head = f"{bench} {corner}: "
    num = r"[-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf)"
    for ln in text.splitlines():
        if not ln.startswith(head):
            continue
        body = ln[len(head):]
        # "name=value" or, for a figure printed more than once, "name=least..greatest"
        pairs = re.findall(rf"([A-Za-z_][A-Za-z0-9_]*)=({num})(?:\.\.({num}))?(?:, |$)", body)
        if pairs and ", ".join(f"{k}={a}" + (f"..{b}" if b else "") for k, a, b in pairs) == body:
            for k, a, b in pairs:
                figures[k] = [float(a)] + ([float(b)] if b else [])
        else:
            message.append(clean(body))
    # a run that failed: the lines it printed before (ngspice's log, the command's output), and
    # the last lines of that log (a traceback's last line says what stopped it)
    tail = []
    if rc != 0 or not figures:
        for cl in (os.path.join(rdir, "spec", bench, corner, "command.log"),
                   os.path.join(rdir, "spec", bench, corner, "run.log")):
            if os.path.exists(cl):
                lines = open(cl, errors="replace").read().splitlines()
                for x in lines:
                    m = re.match(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({num})\s*$", x)
                    if m:
                        printed.setdefault(m.group(1), []).append(float(m.group(2)))
                if cl.endswith("command.log"):     # a script's: its traceback's last line
                    tail = [clean(x) for x in lines if x.strip()][-3:]
                break
    return {"crossing": corner, "bench": bench, "rc": rc, "wall_s": round(wall, 1),
            "cpu_s": round(cpu, 1), "figures": figures,
            "printed": printed, "message": message, "log_tail": tail, "log": clean(log)}


def run(args):
    if not 1 <= args.jobs <= MAX_JOBS:
        sys.exit(f"crossings: --jobs {args.jobs}: at most {MAX_JOBS} runs at once")
    cfg = tomllib.load(open(CONFIG, "rb"))
    corners = [c["name"] for c in cfg["corner"]]
    known = {b["name"] for b in cfg["bench"]}
    missing = [b for b in BENCHES if b not in known]
    if missing:
        sys.exit(f"crossings: {CONFIG} has no bench {missing}")
    jobs = [(c, b) for b in BENCHES for c in corners
            if (not args.bench or b in args.bench) and (not args.corner or c in args.corner)]
    os.makedirs(args.out, exist_ok=True)
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "ip", "benches", "char", "signoff", "tools")
    meta = {"commit": head, "commit_date": git("log", "-1", "--format=%cs", "HEAD"),
            "dirty": dirty.splitlines(), "jobs": args.jobs,
            "corners": cfg["corner"], "started": datetime.datetime.now().isoformat(timespec="seconds"),
            "ngspice": version(["ngspice", "-v"], r"ngspice-\S+"),
            "signoff": version(["signoff", "--version"], r"signoff \S+")}
    t0 = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as ex:
        futs = {ex.submit(one, args.out, c, b): (c, b) for c, b in jobs}
        for f in concurrent.futures.as_completed(futs):
            try:
                r = f.result()
            except Exception as exc:    # a run whose log can't be read is kept as a crash
                c, b = futs[f]
                r = {"crossing": c, "bench": b, "rc": -1, "wall_s": 0.0, "cpu_s": 0.0,
                     "figures": {}, "printed": {}, "message": [f"not read: {exc!r}"],
                     "log_tail": [], "log": ""}
            results.append(r)
            state = "ok" if r["rc"] == 0 else f"exit {r['rc']}"
            print(f"{r['crossing']:>11} {r['bench']:<10} {state:<7} {r['cpu_s']:7.1f} s CPU "
                  f"{r['wall_s']:7.1f} s wall", flush=True)
    meta["wall_s"] = round(time.monotonic() - t0, 1)
    meta["cpu_s"] = round(sum(r["cpu_s"] for r in results), 1)
    order = {(c, b): i for i, (c, b) in enumerate((c, b) for c in corners for b in BENCHES)}
    results.sort(key=lambda r: order[(r["crossing"], r["bench"])])
    with open(os.path.join(args.out, "results.json"), "w") as f:
        json.dump({"meta": meta, "results": results}, f, indent=1)
    print(f"crossings: {len(results)} runs, {meta['cpu_s']:.0f} s of CPU, {meta['wall_s']:.0f} s "
          f"wall; {os.path.join(args.out, 'results.json')}")


def rows():
    """[[spec]] rows of the locked limits and the project's configuration, by bench."""
    out = {}
    for path in ROWS:
        for s in tomllib.load(open(path, "rb")).get("spec", []):
            b, _, fig = s["figure"].partition(".")
            out.setdefault(b, []).append((s["name"], fig, s.get("min"), s.get("max"),
                                          s.get("unit", ""), s, path))
    return out


def fmt(v):
    if v is None:
        return "-"
    a = abs(v)
    if v == int(v) and a < 1e5:
        return str(int(v))
    if a >= 1e5 or a < 1e-3:
        return f"{v:.3g}"
    return f"{v:.5g}" if a < 100 else f"{v:.1f}"


def fmtv(v):
    """A figure's values: one, or least..greatest when printed more than once."""
    if v is None:
        return "no figure"
    lo, hi = min(v), max(v)
    return fmt(lo) if lo == hi else f"{fmt(lo)}..{fmt(hi)}"


def bound(lo, hi, unit):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"= {fmt(lo)}{u}" if lo == hi else f"{fmt(lo)} to {fmt(hi)}{u}"
    return f">= {fmt(lo)}{u}" if lo is not None else f"<= {fmt(hi)}{u}"


def judge(r, spec_rows):
    """Checks of one run: list of (kind, name, figure, value, lo, hi, unit, ok)."""
    rb = ROW_BENCH.get(r["bench"], r["bench"])
    checks = []
    for name, fig, lo, hi, unit, s, _ in spec_rows.get(rb, []):
        checks.append(("row", name, fig, lo, hi, unit))
    for fig, lo, hi, unit, why in PLAN.get(rb, []):
        checks.append(("plan", why, fig, lo, hi, unit))
    out = []
    figs = figures(r)
    for kind, name, fig, lo, hi, unit in checks:
        v = figs.get(fig)
        ok = (v is not None and all(x == x and (lo is None or x >= lo) and (hi is None or x <= hi)
                                    for x in v))
        out.append((kind, name, fig, v, lo, hi, unit, ok))
    return out


def figures(r):
    """The tool's figures of a run; for a failed run, what its log printed before it stopped."""
    return r["figures"] if r["figures"] else r.get("printed", {})


def status(r, checks):
    if r["rc"] != 0 or not r["figures"]:
        return "crash"
    if any(not c[7] for c in checks):
        return "miss"
    if not checks:
        return "ran"
    return "pass"


def table(args):
    data = json.load(open(os.path.join(args.out, "results.json")))
    meta, results = data["meta"], data["results"]
    spec_rows = rows()
    corners = [c["name"] for c in meta["corners"]]
    L = []
    L.append("# The crossings: each block's shortest bench beyond the locked corners")
    L.append("")
    L.append("Generated: do not edit. `make crossings` ran every bench below (mk/crossings.mk: "
             "`python3 char/crossings/crossings.py run build/crossings`, at most "
             f"{MAX_JOBS} runs at once), and `make crossings-doc` wrote this file from its "
             "results (`python3 char/crossings/crossings.py table build/crossings --doc "
             "docs/crossings.md`). You regenerate it the same way: `make crossings` "
             "(CROSS_JOBS=N runs at once, at most 3), then `make crossings-doc`; `make "
             "crossings` fails while any run below misses or crashes, after writing the table.")
    L.append("")
    dirty = f", with changes to {len(meta['dirty'])} files of ip/, benches/, char/, signoff/ or tools/" \
        if meta["dirty"] else ""
    L.append(f"It ran on commit {meta['commit']} of {meta['commit_date']}{dirty}, "
             f"{meta['jobs']} runs at once, {meta['ngspice']}, {meta.get('signoff', 'signoff')}; "
             "every figure is schematic.")
    L.append("")
    L.append("Each run is `signoff sim char/crossings/crossings.toml BENCH --corner C --samples 0 "
             "-j 1`: the tool gives the deck or script the crossing's kit sections, .temp and "
             ".param vdd, and the cells of ip/. No run is a sign-off, and none of this is in "
             "signoff/.")
    L.append("")
    L.append("## The crossings")
    L.append("")
    L.append("| crossing | transistors | supply | temperature | resistors, capacitors, bipolars |")
    L.append("|---|---|---|---|---|")
    for c in meta["corners"]:
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']:.2f} V | {c['temp']} C | {c['res']} / {c['cap']} / {c['hbt']} |")
    L.append("")
    L.append("The locked corners (signoff/pll.limits.toml): tt; slow = ss, 1.14 V, 125 C, wcs; "
             "fast = ff, 1.26 V, -40 C, bcs. ss_lv_cold and ff_lv_hot are the issue's own "
             "supply and temperature, with the passives of the locked corner of the same "
             "process (wcs with ss, bcs with ff): ss_lv_cold differs from slow in temperature "
             "alone, ff_lv_hot from fast in supply and temperature. ss_bcs takes the slow corner's "
             "1.14 V and 125 C, where the transistors are weakest (least start-up gain and "
             "swing), with the smallest capacitors (the DCO's lowest frequency rises toward "
             "dco_fmin); ff_wcs takes the fast corner's 1.26 V and -40 C, the highest supply "
             "on the strongest transistors (most stress on the coarse bank's switches), with "
             "the largest capacitors (the highest frequency falls toward dco_fmax).")
    L.append("")
    # summary
    L.append("## Runs")
    L.append("")
    L.append("pass: every row and budget below holds; miss: a figure outside its row or budget, "
             "or a figure not printed; crash: the run stopped (exit status not 0) or printed "
             "no figure. CPU is the kernel's count for the tool and its ngspice runs.")
    L.append("")
    L.append("| bench | " + " | ".join(corners) + " |")
    L.append("|---|" + "---|" * len(corners))
    by = {(r["crossing"], r["bench"]): r for r in results}
    stats = {"pass": 0, "miss": 0, "crash": 0, "not run": 0}
    for b in BENCHES:
        cells = []
        for c in corners:
            r = by.get((c, b))
            if r is None:
                cells.append("not run")
                stats["not run"] += 1
                continue
            st = status(r, judge(r, spec_rows))
            stats[st] += 1
            cells.append(f"{st}, {r['cpu_s']:.0f} s CPU, {r['wall_s']:.0f} s wall")
        L.append(f"| {b} | " + " | ".join(cells) + " |")
    L.append("")
    L.append(f"In all: {len(results)} runs, {stats['pass']} pass, {stats['miss']} miss, "
             f"{stats['crash']} crash" + (f", {stats['not run']} not run (a partial run)"
                                          if stats["not run"] else "") + f"; {meta['cpu_s']:.0f} s of CPU ({meta['cpu_s'] / 60:.1f} min), "
             f"{meta['wall_s']:.0f} s wall ({meta['wall_s'] / 60:.1f} min) for the whole run.")
    L.append("")
    L.append("The benches: dco (benches/dco.sp), buf (benches/buf.sp), div (benches/div.sp), "
             "bias (benches/bias.sp), pfd (benches/pfd.py, the nominal models: no [[spec]] row "
             "of this configuration asks for mismatch samples) and pfd_locked "
             "(char/crossings/pfd_locked.py: benches/pfd.py with SIGNOFF_CORNER set to the "
             "locked corner of the same process, ss -> slow, ff -> fast, since the bench keys "
             "its tank swing, capture setup time, FB's first edge and bisection centre by the "
             "corner's name; the models, supply and temperature stay the crossing's, the setup "
             "time and the swing are the locked corner's).")
    L.append("")
    # figures
    L.append("## Figures")
    L.append("")
    L.append("row: a [[spec]] row of signoff/pll.limits.toml or signoff/pll.toml (their "
             "mismatch statistics left out: one nominal run); plan: a budget of the "
             "architecture's block table or the bench's own check, not a row. A miss is in bold.")
    for b in BENCHES:
        rs = [by[(c, b)] for c in corners if (c, b) in by]
        if not rs:
            continue
        L.append("")
        L.append(f"### {b}")
        L.append("")
        L.append("| figure | check | limit | " + " | ".join(corners) + " |")
        L.append("|---|---|---|" + "---|" * len(corners))
        chk0 = judge(rs[0], spec_rows)
        for i, (kind, name, fig, _, lo, hi, unit, _) in enumerate(chk0):
            vals = []
            for c in corners:
                r = by.get((c, b))
                if r is None:
                    vals.append("-")
                    continue
                k = judge(r, spec_rows)[i]
                txt = fmtv(k[3]) + (" (failed run)" if k[3] is not None and not r["figures"] else "")
                vals.append(txt if k[7] else f"**{txt}**")
            label = name if kind == "row" else "plan"
            L.append(f"| {fig} | {label} | {bound(lo, hi, unit)} | " + " | ".join(vals) + " |")
        for fig in SHOWN.get(b, []):
            vals = []
            for c in corners:
                r = by.get((c, b))
                v = figures(r).get(fig) if r else None
                vals.append("-" if v is None else fmtv(v) + ("" if r["figures"] else " (failed run)"))
            L.append(f"| {fig} | shown | - | " + " | ".join(vals) + " |")
    # misses and crashes
    L.append("")
    L.append("## Misses and crashes")
    L.append("")
    n = 0
    for r in results:
        checks = judge(r, spec_rows)
        st = status(r, checks)
        if st == "crash":
            extra = [x for x in r["log_tail"][-1:] if not any(x in m for m in r["message"])]
            why = "; ".join(r["message"] + extra) or "no figure printed"
            L.append(f"- {r['crossing']}, {r['bench']}: crash (exit {r['rc']}, "
                     f"{r['cpu_s']:.0f} s CPU): {why}")
            n += 1
            if r.get("printed"):
                bad = [f"{fig} {'not printed' if v is None else fmtv(v)}"
                       for kind, name, fig, v, lo, hi, unit, ok in checks if not ok]
                L.append("  - printed before it stopped: " + ", ".join(
                    f"{k} = {fmtv(v)}" for k, v in r["printed"].items())
                    + (f"; of the checks, {', '.join(bad)}" if bad else ""))
        elif st == "miss":
            for kind, name, fig, v, lo, hi, unit, ok in checks:
                if not ok:
                    what = "not printed" if v is None else f"{fmtv(v)} {unit}".strip()
                    L.append(f"- {r['crossing']}, {r['bench']}: {fig} {what} against "
                             f"{bound(lo, hi, unit)} ({'row ' + name if kind == 'row' else name})")
                    n += 1
    if n == 0:
        L.append("None.")
    notes = sorted(glob.glob("docs/notes/crossings-*.md"))
    if notes:
        L.append("")
        L.append("Their causes, each in a note:")
        L.append("")
        for nf in notes:
            title = open(nf).readline().lstrip("# ").strip()
            L.append(f"- {nf}: {title}")
    L.append("")
    text = "\n".join(L)
    for path in [os.path.join(args.out, "crossings.md")] + ([args.doc] if args.doc else []):
        with open(path, "w") as f:
            f.write(text)
    print(text)
    print(f"CROSSINGS: {len(results)} runs, {stats['pass']} pass, {stats['miss']} miss, "
          f"{stats['crash']} crash, {stats['not run']} not run")
    # with --doc the file records the misses: a miss does not fail the writing of it
    return 1 if (stats["miss"] or stats["crash"] or stats["not run"]) and not args.doc else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    a = sub.add_parser("run")
    a.add_argument("out")
    a.add_argument("--jobs", type=int, default=MAX_JOBS)
    a.add_argument("--bench", nargs="*", help="these benches alone (a partial run)")
    a.add_argument("--corner", nargs="*", help="these crossings alone (a partial run)")
    t = sub.add_parser("table")
    t.add_argument("out")
    t.add_argument("--doc")
    args = ap.parse_args()
    if args.what == "run":
        run(args)
        return 0
    return table(args)


if __name__ == "__main__":
    sys.exit(main())
