#!/usr/bin/env python3
"""Tuning curves of the integrator bands"""
# Generates doc/tuning_curves.png from the integrator bench's band sweep at every corner of the locked limits.
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import integrator  # noqa: E402
from model import deck  # noqa: E402
from model.deck import PERIOD  # noqa: E402

CORNERS = tuple(deck.corners())
OUTPUT = ROOT / "doc" / "tuning_curves.png"


def main():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)

    # sweep each corner
    for row, name in enumerate(CORNERS):
        deck.log(f"band sweep at {name}")
        results = integrator.band_sweep(deck.Corner(name))
        ranges = [integrator.band_range(1 / PERIOD, r["swing"], r["vcm"], r["vwl"], r["vwh"]) for r in results]
        for band, (low, high) in enumerate(ranges):
            level = row + (band - 3.5) * 0.09
            axis.plot([low / 1e9, high / 1e9], [level, level], lw=2, color=f"C{band}",
                      label=f"band {band}" if row == 0 else None)

    # mark the specified range
    axis.axvspan(integrator.SPEC_LOW / 1e9, integrator.SPEC_HIGH / 1e9, color="0.9", zorder=0)
    axis.set_yticks(range(len(CORNERS)), CORNERS)
    axis.set_xscale("log")
    axis.set_xlabel("input frequency (GHz)")
    axis.set_title("Usable range of each band (swing 160 to 250 mV)", fontsize=9)
    axis.legend(fontsize=6, ncol=4, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    deck.log(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
