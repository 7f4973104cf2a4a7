# gm/ID table sweep

import math
import sys

import numpy

from simulate import CORNERS, control_head, deck_head, describe, read_corner, run_decks, write_table

DEVICES = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_sram", "pmos_sram")
LENGTHS_NM = (20, 40)
STEP = 0.025


def variants():
    for device in DEVICES:
        for length in LENGTHS_NM:
            yield device, length


# write one corner's deck
def build_deck(corner):
    vdd = corner["vdd"]
    lines = deck_head(f"gm/ID sweep at {corner['name']}", corner)

    # PMOS gates follow the sweep inverted, so both types see the same |VGS|
    lines += ["vgn gn 0 0", "egp gp 0 gn 0 -1"]
    swept, off = [], []
    for index, (device, length) in enumerate(variants()):
        sign = -1 if device.startswith("pmos") else 1
        gate = "gp" if sign < 0 else "gn"
        lines += [f"vsweep{index} sweep{index} 0 {sign * vdd / 2:.4f}",
                  f"Nsweep{index} sweep{index} {gate} 0 0 {device} l={length}n nfin=1",
                  f"voff{index} off{index} 0 {sign * vdd:.4f}",
                  f"Noff{index} off{index} 0 0 0 {device} l={length}n nfin=1"]
        swept += [f"@nsweep{index}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vth")]
        off += [f"@noff{index}[ideff]", f"@noff{index}[ids]"]

    # sweep on the 25 mV grid, then at vdd itself
    last_grid = math.floor(vdd / STEP + 1e-6) * STEP
    lines += control_head()
    lines += ["save " + " ".join(swept + off), "op", "wrdata off.txt " + " ".join(off),
              f"dc vgn 0 {last_grid:.4f} {STEP}", "wrdata grid.txt " + " ".join(swept),
              f"dc vgn {vdd:.4f} {vdd:.4f} {STEP}", "wrdata top.txt " + " ".join(swept),
              ".endc", ".end"]
    return lines


def main():
    corners = [read_corner(name) for name in CORNERS]
    jobs = {corner["name"]: (f"gmid_{corner['name']}", build_deck(corner), ("off.txt", "grid.txt", "top.txt"))
            for corner in corners}
    results = run_decks(jobs, "gmid.py")

    off_rows = []
    for corner in corners:
        data = results[corner["name"]]
        grid, top = data["grid.txt"], data["top.txt"]
        if top["v-sweep"][0] < grid["v-sweep"][-1] + 1e-6:
            top = {name: values[:0] for name, values in top.items()}
        vgs = numpy.concatenate([grid["v-sweep"], top["v-sweep"]])

        # tabulate the swept devices
        rows = []
        for index, (device, length) in enumerate(variants()):
            def column(name):
                key = f"@nsweep{index}[{name}]"
                return numpy.abs(numpy.concatenate([grid[key], top[key]]))
            current, gm, gds, cgg, vth = (column(name) for name in ("ids", "gm", "gds", "cgg", "vth"))
            for point in range(len(current)):
                rows.append([device, str(length), f"{vgs[point]:.3f}", f"{current[point]:.4e}",
                             f"{gm[point]:.4e}", f"{gds[point]:.4e}", f"{gm[point] / current[point]:.2f}",
                             f"{gm[point] / (2 * math.pi * cgg[point]) / 1e9:.4g}", f"{vth[point]:.4f}"])
        header = ["device", "length_nm", "vgs_V", "id_per_fin_A", "gm_S", "gds_S", "gm_over_id_per_V", "ft_GHz",
                  "vth_V"]
        note = f"{describe(corner)}, nfin=1, |VDS|=vdd/2"
        path = write_table(f"gmid_{corner['name']}.csv", "gmid.py", note, header, rows)
        print(f"gmid.py: wrote {path.relative_to(path.parents[2])} ({len(rows)} rows)", flush=True)

        # collect off currents
        # Take the drain current from the model, because the drain source's branch current resolves only 0.1 pA.
        off = data["off.txt"]
        for index, (device, length) in enumerate(variants()):
            drain, channel = (abs(off[f"@noff{index}[{name}]"][0]) for name in ("ideff", "ids"))
            off_rows.append([corner["name"], device, str(length), f"{corner['vdd']:.3f}", f"{drain:.4e}",
                             f"{channel:.4e}"])

    header = ["corner", "device", "length_nm", "vdd_V", "drain_current_A", "channel_current_A"]
    path = write_table("off_current.csv", "gmid.py", "nfin=1, VGS=0, |VDS|=vdd", header, off_rows)
    print(f"gmid.py: wrote {path.relative_to(path.parents[2])} ({len(off_rows)} rows)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
