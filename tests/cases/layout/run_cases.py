#!/usr/bin/env python3
"""Runs coilcheck on every case of the manifest and compares its exit code and the rule it names.

    run_cases.py COILCHECK CASEDIR MANIFEST

Prints one line a case and ends with "N passed, N failed"; exits 1 when a case fails or a case
of the manifest was not written.
"""
import os
import subprocess
import sys
import time


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: run_cases.py COILCHECK CASEDIR MANIFEST")
    exe, casedir, manifest = sys.argv[1:]
    passed = failed = 0
    with open(manifest) as f:
        rows = [l.split() for l in f if l.strip() and not l.startswith("#")]
    for row in rows:
        name, code = row[0], int(row[1])
        rule = row[2] if len(row) > 2 else None
        gds = os.path.join(casedir, name + ".gds")
        if not os.path.exists(gds):
            print("FAIL %-20s the case was not written" % name)
            failed += 1
            continue
        t0 = time.monotonic()
        p = subprocess.run([exe, gds], capture_output=True, text=True, timeout=120)
        dt = time.monotonic() - t0
        out = p.stdout.strip().splitlines()
        last = out[-1] if out else "(no output)"
        ok = p.returncode == code
        if ok and rule:
            ok = any(l.startswith("coilcheck: BREACH %s " % rule) for l in out)
        if ok and code == 2:
            ok = last.startswith("coilcheck: ERROR ")
        print("%s %-20s exit %d (expected %d%s) %.2f s: %s" % (
            "ok  " if ok else "FAIL", name, p.returncode, code, ", " + rule if rule else "", dt,
            last.replace(casedir + os.sep, "")))
        if not ok:
            for l in out[:-1] + p.stderr.strip().splitlines():
                print("     " + l)
        passed += ok
        failed += not ok
    print("%d passed, %d failed" % (passed, failed))
    sys.exit(1 if failed or not rows else 0)


if __name__ == "__main__":
    main()
