#!/usr/bin/env python3
"""Lock transient plot"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the loop run of model/run.py")
    parser.add_argument("folder", help="run folder holding loop.txt, e.g. build/run/run/tt")
    parser.add_argument("--output", default=str(ROOT / "doc" / "lock_transient.png"))
    parser.add_argument("--title", default="Lock transient")
    args = parser.parse_args()

    # read the run
    data = run.read_table(pathlib.Path(args.folder) / "loop.txt", run.RUN_VECTORS)
    time_ns = data["time"] * 1e9
    print(f"[plot] {len(time_ns)} points from {args.folder}", flush=True)

    # draw clocks and sawtooth levels
    figure, (clocks, levels) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    clocks.plot(time_ns, data["v(clk_in)"], label="CLK_IN", linewidth=0.8)
    clocks.plot(time_ns, data["v(fb)"], label="FB", linewidth=0.8)
    clocks.set_ylabel("V")
    clocks.legend(loc="upper right", fontsize=8)
    for vector, label in (("v(xcore.h1)", "H1 running"), ("v(xcore.h3)", "H3 held"),
                          ("v(xcore.c1)", "C1"), ("v(xcore.c3)", "C3")):
        levels.plot(time_ns, data[vector], label=label, linewidth=0.8)
    levels.set_ylabel("V")
    levels.set_xlabel("time (ns)")
    levels.legend(loc="upper right", fontsize=8, ncol=2)
    clocks.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"[plot] wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
