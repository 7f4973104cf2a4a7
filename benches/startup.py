#!/usr/bin/env python3
"""Start-up from a supply ramp"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import integrator  # noqa: E402
from model import deck, measure  # noqa: E402
from model.deck import PERIOD, BenchError, log  # noqa: E402

RAMP = 20e-9
RELEASE = 24e-9
STOP = 44e-9
SETTLED = 5e-3
VECTORS = ["v(c1)", "v(c2)", "v(vcm)", "v(vbn)", "v(cki)", "v(vdd)"]


def settle_time(starts, errors, tolerance=SETTLED):
    """Start of the first period after which every period mean stays within the tolerance"""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or len(starts) < len(errors) or not np.all(np.isfinite(errors)):
        raise BenchError("no period means to judge")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return float(starts[0])
    if outside[-1] == len(errors) - 1:
        return None
    return float(starts[outside[-1] + 1])


def bench(corner):
    start = time.time()
    text = corner.preamble("start-up from a supply ramp")

    # ramp the supply with the clock running and the reset held
    text += f"vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})\nvddi vddi vdd 0\n"
    text += (f"vclk clk_src 0 pulse(0 1 {deck.CLOCK_PHASE:.4g} {deck.EDGE:.3g} {deck.EDGE:.3g} "
             f"{PERIOD / 2 - deck.EDGE:.4g} {PERIOD:.4g})\n")
    # The source scales with the ramping supply, so the clock never drives the receiver past its rail.
    text += "bclk clk_drv 0 v=v(clk_src)*v(vdd)\nrclk clk_drv clk_in 50\n"
    text += integrator.PARTS + integrator.OTHER_LOAD
    text += f"vrst rst 0 pwl(0 0 {RAMP:.4g} {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + 20e-12:.4g} 0)\n"
    text += f"vb0 b0 0 0\nvb1 b1 0 0\nvb2 b2 0 pwl(0 0 {RAMP:.4g} {{vdd}})\n"
    text += deck.control([f"tran 1p {STOP:.4g} 0 1.9p uic", "wrdata startup.txt " + " ".join(VECTORS)])
    deck.simulate(corner, "startup", text)
    data = deck.read_table(corner.folder / "startup.txt", VECTORS)

    # judge the last periods
    t = data["time"]
    edges = measure.edge_times(t, data["v(cki)"], corner.vdd, +1)
    edges = edges[edges > RELEASE]
    if len(edges) < 4:
        raise BenchError("CKI does not toggle after the reset")
    means = integrator.period_means(t, data["v(c1)"], edges)
    vcm = float(np.mean(data["v(vcm)"][t > STOP - 2 * PERIOD]))
    vbn = float(np.mean(data["v(vbn)"][t > STOP - 2 * PERIOD]))
    errors = means - vcm
    settled_at = settle_time(edges, errors)
    last = (t >= edges[-3]) & (t <= edges[-1])
    swing = float(np.ptp(data["v(c1)"][last]))
    ok = int(settled_at is not None and vbn > 0.15 and abs(vcm - corner.vdd / 2) < 0.02 and swing > 0.05)

    print(f"startup_ok = {ok}", flush=True)
    deck.print_figure("vbn_v", vbn, 3)
    deck.print_figure("vcm_v", vcm, 3)
    if settled_at is None:
        log("the mid-level of C1 had not settled within 5 mV at the end of the run")
        print(f"settle_ns = {(STOP - RELEASE) * 1e9:.1f}", flush=True)
    else:
        deck.print_figure("settle_ns", (settled_at - RELEASE) * 1e9, 1)
    deck.print_figure("mid_error_mv", abs(errors[-1]) * 1e3, 2)
    deck.print_figure("swing_mv", swing * 1e3, 1)
    log(f"startup bench {time.time() - start:.0f} s")
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up bench")
    parser.add_argument("--corner", help="tt, ss, ff, ff_cold or process:temp:vdd:rfac")
    args = parser.parse_args(argv)
    try:
        bench(deck.Corner(args.corner))
    except (BenchError, ValueError, OSError) as error:
        print(f"[startup] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
