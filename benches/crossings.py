#!/usr/bin/env python3
"""Block benches at the crossings"""
import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Fast and hot at low supply, and the passives against the transistors, hot and cold. Slow and
# cold is the corner ss_cold itself.
CROSSINGS = {
    "fast_hot_low": "ff:125:0.665:0.8",
    "fast_high_rc": "ff:125:0.735:1.2",
    "slow_low_rc": "ss:125:0.665:0.8",
    "slow_cold_low_rc": "ss:-40:0.665:0.8",
}
BENCHES = ["integrator", "startup", "hold", "phasecomp", "correction", "outbuf", "supply", "duty"]
WORKERS = int(os.environ.get("WORKERS", "8"))
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def run(bench, crossing):
    command = [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", CROSSINGS[crossing]]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    figures = dict(FIGURE.findall(result.stdout))
    print(f"[crossings] {bench} at {crossing}: exit {result.returncode}, {time.time() - started:.0f} s",
          flush=True)
    if result.returncode:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        print("    " + "\n    ".join(tail), flush=True)
    return bench, crossing, result.returncode, figures


def main():
    benches = [bench for bench in BENCHES if (ROOT / "benches" / f"{bench}.py").is_file()]
    missing = sorted(set(BENCHES) - set(benches))
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    # Print one table a bench
    failed = 0
    for bench in benches:
        print(f"\n{bench}")
        for _, crossing, code, figures in (r for r in results if r[0] == bench):
            failed += code != 0
            text = " ".join(f"{name}={value}" for name, value in figures.items())
            print(f"  {crossing:14s} {'ok' if code == 0 else 'FAILED':6s} {text}")
    for bench in missing:
        print(f"\n{bench}: no bench script")
    print(f"\n{len(results) - failed} passed, {failed + len(missing) * len(CROSSINGS)} failed")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
