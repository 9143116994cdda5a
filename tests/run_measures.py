#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys
import tempfile

CASES = pathlib.Path(__file__).parent / "cases"
MISSES = pathlib.Path(__file__).parent / "misses"

# EXPECTED FIGURES
# name: (value, tolerance, relative)
KNOWN = {
    "regulation_known": {
        "wakeup_us": (0.8745, 0.005, True),
        "vout_mean": (3.0001, 0.001, False),
        "vout_min": (2.98, 0.001, False),
        "vout_max": (3.02, 0.001, False),
        "ripple_mv": (40.0, 0.01, True),
        "efficiency_pct": (66.667, 0.005, True),
        "iq_ua": (25.0, 0.005, True),
    },
}

# CASES THAT MUST FAIL
# name: the measure that must report no result
BROKEN = {
    "regulation_no_band": "t_band",
}


def run(case, init):
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=CASES, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=init), timeout=120)
    return done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def check_known(case, text):
    found, problems = figures(text), []
    for name, (value, tolerance, relative) in KNOWN[case].items():
        if name not in found:
            problems.append(f"{name} missing")
        elif abs(found[name] - value) > tolerance * (abs(value) if relative else 1):
            problems.append(f"{name} = {found[name]:g}, expected {value:g}")
    return problems


def check_broken(case, text):
    measure = BROKEN[case]
    problems = []
    if not re.search(rf"(?i)measure\s+{measure}\b.*(out of interval|failed)", text):
        problems.append(f"no failed measure {measure} reported")
    if re.search(r"(?m)^wakeup_us = ", text):
        problems.append("a wake-up figure was printed from a run that has none")
    return problems


def main():
    misses = set(MISSES.read_text().split()) if MISSES.exists() else set()
    passed = failed = listed = 0
    with tempfile.TemporaryDirectory() as init:
        # The same start-up settings that signoff gives every run
        pathlib.Path(init, ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
        for case, check in [*((case, check_known) for case in KNOWN), *((case, check_broken) for case in BROKEN)]:
            problems = check(case, run(case, init))
            if not problems:
                passed += 1
                print(f"pass  {case}")
            elif case in misses:
                listed += 1
                print(f"miss  {case} (listed in tests/misses): {'; '.join(problems)}")
            else:
                failed += 1
                print(f"FAIL  {case}: {'; '.join(problems)}")
    print(f"{passed} passed, {failed} failed" + (f", {listed} skipped" if listed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
