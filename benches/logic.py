#!/usr/bin/env python3
"""The `logic` bench: the reset test of the whole logic, then its self-checking bench around the
loop model (rows logic_reset, logic_bench, logic_cases).

A command bench of the sign-off tool with no corners. It runs:
  1. the reset test (RTL in Icarus): compiles pll_ctrl with tests/cases/rtl/reset_pll_ctrl.sv in
     $SIGNOFF_DIR (iverilog -g2012), runs it and prints logic.unknown_outputs, the output bits of
     pll_ctrl left X or Z after reset (the largest of three counts, rdata at every address
     included);
  2. build/model/logic_bench (model/logic_bench.cpp, built by `make model`): the Verilated
     pll_ctrl in the loop model on the measured laws tests/cases/model/{tt,slow,fast}.params,
     its cases listed in its header; it prints logic.failures (every failed check) and
     logic.cases.
Every line of both is passed through as a comment. It exits non-zero when the reset test does
not compile or run, when logic_bench is missing, can't run (a parameter file missing or refused,
a crash) or exits non-zero, or when a figure is not printed. CPU times are printed.
"""
import os
import re
import resource
import subprocess
import sys

RTL = ["rtl/pll_lf.sv", "rtl/band_search.sv", "rtl/lock_detect.sv", "rtl/gear_shift.sv",
       "rtl/registers.sv", "rtl/sequencer.sv", "rtl/pll_ctrl.sv"]
TEST = "tests/cases/rtl/reset_pll_ctrl.sv"
BENCH = "build/model/logic_bench"
PARAMS = "tests/cases/model"


def cpu_children():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def reset_test(d):
    """The reset test: its figure, or None when it can't run."""
    vvp = os.path.join(d, "reset_pll_ctrl.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, TEST] + RTL,
                       capture_output=True, text=True)
    if c.returncode != 0:
        print(f"# reset test: does not compile\n{c.stdout}{c.stderr}")
        return None
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    figure = None
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"unknown_outputs = (\d+)", line.strip())
        if m:
            figure = int(m.group(1))
        else:
            print("# " + line)
    if r.returncode != 0 or figure is None:
        print(f"# reset test: run failed (exit {r.returncode}) or printed no figure\n{r.stderr}")
        return None
    return figure


def logic_bench():
    """The bench around the loop model: (failures, cases), or None when it can't run."""
    if not os.access(BENCH, os.X_OK):
        print(f"# logic bench: {BENCH} is missing (make model builds it)")
        return None
    r = subprocess.run([BENCH, PARAMS], capture_output=True, text=True)
    fig = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(failures|cases) = (\d+)", line.strip())
        if m:
            fig[m.group(1)] = int(m.group(2))
        print("# " + line)
    for line in r.stderr.splitlines():
        print("# " + line)
    if r.returncode != 0 or "failures" not in fig or "cases" not in fig:
        print(f"# logic bench: could not run to its end (exit {r.returncode})")
        return None
    return fig["failures"], fig["cases"]


def main():
    d = os.environ.get("SIGNOFF_DIR") or "build/logic"
    os.makedirs(d, exist_ok=True)
    unknown = reset_test(d)
    cpu_reset = cpu_children()
    print(f"# reset test cpu {cpu_reset:.1f} s")
    lb = logic_bench()
    print(f"# logic bench around the model cpu {cpu_children() - cpu_reset:.1f} s")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if lb is not None:
        print(f"failures = {lb[0]}")
        print(f"cases = {lb[1]}")
    return 0 if unknown is not None and lb is not None else 1


if __name__ == "__main__":
    sys.exit(main())
