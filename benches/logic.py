#!/usr/bin/env python3
"""The `logic` bench: the reset test of the whole logic (row logic_reset).

A command bench of the sign-off tool with no corners (RTL in Icarus). It compiles pll_ctrl with
tests/cases/rtl/reset_pll_ctrl.sv in $SIGNOFF_DIR (iverilog -g2012), runs it, passes its lines
through and prints logic.unknown_outputs: the output bits of pll_ctrl left X or Z after reset
(the largest of three counts, rdata at every address included). It exits non-zero when the
compile or the run fails, or the figure is not printed. Its CPU time is printed.
The logic's self-checking bench around the loop model is not built yet: failures and cases are
not printed.
"""
import os
import re
import resource
import subprocess
import sys

RTL = ["rtl/pll_lf.sv", "rtl/band_search.sv", "rtl/lock_detect.sv", "rtl/gear_shift.sv",
       "rtl/registers.sv", "rtl/sequencer.sv", "rtl/pll_ctrl.sv"]
TEST = "tests/cases/rtl/reset_pll_ctrl.sv"


def main():
    d = os.environ.get("SIGNOFF_DIR") or "build/logic"
    os.makedirs(d, exist_ok=True)
    vvp = os.path.join(d, "reset_pll_ctrl.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, TEST] + RTL,
                       capture_output=True, text=True)
    if c.returncode != 0:
        print(f"# reset test: does not compile\n{c.stdout}{c.stderr}")
        return 1
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    out = r.stdout.splitlines()
    figure = None
    for line in out:
        m = re.fullmatch(r"unknown_outputs = (\d+)", line.strip())
        if m:
            figure = int(m.group(1))
        else:
            print("# " + line)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# logic bench cpu {ru.ru_utime + ru.ru_stime:.1f} s")
    if r.returncode != 0 or figure is None:
        print(f"# reset test: run failed (exit {r.returncode}) or printed no figure\n{r.stderr}")
        return 1
    print(f"unknown_outputs = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
