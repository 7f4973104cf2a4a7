# FO4 delay and gate leakage tables

import sys

from simulate import (CORNERS, SimulationError, control_head, crossing_time, deck_head, read_corner, run_decks,
                      write_table)

THRESHOLDS = ("rvt", "lvt")
FINS = (1, 2, 4)
LEAKAGE_DEVICES = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_sram", "pmos_sram")
LEAKAGE_LENGTHS_NM = (20, 40)
LEAKAGE_FINS = 2
RISE_AT = 20e-12
FALL_AT = 170e-12
EDGE = 10e-12
STOP = 320e-12


def variants():
    for threshold in THRESHOLDS:
        for fins in FINS:
            yield threshold, fins


# write one corner's FO4 deck
def build_delay_deck(corner):
    vdd = corner["vdd"]
    lines = deck_head(f"FO4 delay at {corner['name']}", corner)
    lines += [f"vsupply vdd 0 {vdd:.4f}",
              f"vsource source 0 pwl(0 0 {RISE_AT:.4g} 0 {RISE_AT + EDGE:.4g} {vdd:.4f} "
              f"{FALL_AT:.4g} {vdd:.4f} {FALL_AT + EDGE:.4g} 0)"]
    saved = []
    for threshold, fins in variants():
        cell = f"inverter_{threshold}_{fins}"
        lines += [f".subckt {cell} in out vdd vss",
                  f"Npull_up out in vdd vdd pmos_{threshold} l=20n nfin={fins}",
                  f"Npull_down out in vss vss nmos_{threshold} l=20n nfin={fins}",
                  ".ends"]

        # chain of FO4 stages, the third being the one measured
        prefix = f"{threshold}{fins}"
        stages = ["source", f"{prefix}_shaped", f"{prefix}_in", f"{prefix}_out"]
        for stage in range(3):
            drive, load = stages[stage], stages[stage + 1]
            lines.append(f"x{prefix}_stage{stage} {drive} {load} vdd 0 {cell}")
            lines.append(f"c{prefix}_wire{stage} {load} 0 {{0.15f*wfac}}")
            for copy in range(3 if stage < 2 else 4):
                end = f"{prefix}_fanout{stage}_{copy}"
                lines += [f"x{prefix}_fanout{stage}_{copy} {load} {end} vdd 0 {cell}",
                          f"c{prefix}_fanout{stage}_{copy} {end} 0 {{0.15f*wfac}}"]
        saved += [f"v({prefix}_in)", f"v({prefix}_out)"]

    lines += control_head()
    lines += ["save " + " ".join(saved), f"tran 0.1p {STOP:.4g} 0 0.5p", "wrdata delay.txt " + " ".join(saved),
              ".endc", ".end"]
    return lines


# write one corner's gate leakage deck
def build_leakage_deck(corner):
    vdd = corner["vdd"]
    lines = deck_head(f"gate leakage at {corner['name']}", corner)
    saved = []
    index = 0
    for device in LEAKAGE_DEVICES:
        sign = -1 if device.startswith("pmos") else 1
        for length in LEAKAGE_LENGTHS_NM:
            lines += [f"vgate_on{index} gate_on{index} 0 {sign * vdd:.4f}",
                      f"Non{index} 0 gate_on{index} 0 0 {device} l={length}n nfin={LEAKAGE_FINS}",
                      f"vgate_off{index} gate_off{index} 0 0",
                      f"vdrain_off{index} drain_off{index} 0 {sign * vdd:.4f}",
                      f"Noff{index} drain_off{index} gate_off{index} 0 0 {device} l={length}n nfin={LEAKAGE_FINS}"]
            saved += [f"i(vgate_on{index})", f"i(vgate_off{index})"]
            index += 1
    lines += control_head()
    lines += ["save " + " ".join(saved), "op", "wrdata leakage.txt " + " ".join(saved), ".endc", ".end"]
    return lines


# measure the third stage of one chain
def measure(data, prefix, vdd):
    time_points = data["time"]
    if time_points[-1] < 0.999 * STOP:
        raise SimulationError(f"{prefix}: transient stopped at {time_points[-1] * 1e12:.1f} ps")
    input_, output = data[f"v({prefix}_in)"], data[f"v({prefix}_out)"]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    input_rise = crossing_time(time_points, input_, half, True, RISE_AT)
    output_fall = crossing_time(time_points, output, half, False, input_rise)
    fall_slew = crossing_time(time_points, output, low, False, input_rise) - crossing_time(
        time_points, output, high, False, RISE_AT)

    input_fall = crossing_time(time_points, input_, half, False, FALL_AT)
    output_rise = crossing_time(time_points, output, half, True, input_fall)
    rise_slew = crossing_time(time_points, output, high, True, input_fall) - crossing_time(
        time_points, output, low, True, FALL_AT)

    return output_rise - input_fall, output_fall - input_rise, rise_slew, fall_slew


def main():
    corners = [read_corner(name) for name in CORNERS]
    jobs = {}
    for corner in corners:
        jobs[f"fo4 {corner['name']}"] = (f"fo4_{corner['name']}", build_delay_deck(corner), ("delay.txt",))
        jobs[f"gate leakage {corner['name']}"] = (f"leakage_{corner['name']}", build_leakage_deck(corner),
                                                  ("leakage.txt",))
    results = run_decks(jobs, "delay.py")

    # tabulate FO4 delay and slew
    rows = []
    for corner in corners:
        data = results[f"fo4 {corner['name']}"]["delay.txt"]
        for threshold, fins in variants():
            rise, fall, rise_slew, fall_slew = (value * 1e12 for value in measure(data, f"{threshold}{fins}",
                                                                                   corner["vdd"]))
            rows.append([corner["name"], f"{threshold}", str(fins), f"{corner['vdd']:.3f}", f"{rise:.2f}",
                         f"{fall:.2f}", f"{(rise + fall) / 2:.2f}", f"{rise_slew:.2f}", f"{fall_slew:.2f}"])
    header = ["corner", "threshold", "nfin", "vdd_V", "rise_delay_ps", "fall_delay_ps", "fo4_ps", "rise_slew_ps",
              "fall_slew_ps"]
    note = "inverter l=20n driving four copies, 0.15 fF wire load a net, slew 20-80 %"
    path = write_table("fo4.csv", "delay.py", note, header, rows)
    print(f"delay.py: wrote {path.relative_to(path.parents[2])} ({len(rows)} rows)", flush=True)

    # tabulate gate current
    rows = []
    for corner in corners:
        data = results[f"gate leakage {corner['name']}"]["leakage.txt"]
        index = 0
        for device in LEAKAGE_DEVICES:
            for length in LEAKAGE_LENGTHS_NM:
                for bias, source in (("on", "vgate_on"), ("off", "vgate_off")):
                    rows.append([corner["name"], device, str(length), f"{corner['vdd']:.3f}", bias,
                                 f"{abs(data[f'i({source}{index})'][0]):.4e}"])
                index += 1
    header = ["corner", "device", "length_nm", "vdd_V", "bias", "gate_current_A"]
    note = f"nfin={LEAKAGE_FINS}, on is |VGS|=vdd with VDS=0, off is VGS=0 with |VDS|=vdd"
    path = write_table("gate_leakage.csv", "delay.py", note, header, rows)
    print(f"delay.py: wrote {path.relative_to(path.parents[2])} ({len(rows)} rows)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
