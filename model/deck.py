"""ngspice deck helpers shared by the benches"""
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

from model import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["bias", "inbuf", "dcc", "integrator", "hold", "hold_trim", "freeze", "detector",
         "pulsegen", "srflop", "correction", "phasecomp", "div4", "clkdet", "outbuf"]
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"

FREQUENCY = 2.0e9
PERIOD = 1.0 / FREQUENCY
EDGE = 25e-12
# Every deck starts 75 ps after a rising edge of CLK_IN, where the receivers have settled and
# CKI has not yet risen at any corner, so presets taken at whole periods match the start.
CLOCK_PHASE = 75e-12

FAILURE = re.compile(r"(?i)\berror\b|aborted|timestep too small|interrupted")


class BenchError(RuntimeError):
    """A simulation or measurement that did not give a figure"""


# Current ratio of each band bit, from the fin counts of the integrator's band stages
BAND_STEPS = (9 / 7, 12 / 7, 26 / 9)
PROBE_BAND = 4
SWING_LOW, SWING_HIGH = 0.160, 0.250


def band_gain(band):
    """Band current relative to band 0"""
    if not 0 <= band <= 7:
        raise BenchError(f"no band {band}")
    return float(np.prod([step for bit, step in enumerate(BAND_STEPS) if (band >> bit) & 1]))


def pick_band(swing_at_probe, probe=PROBE_BAND, low=SWING_LOW, high=SWING_HIGH):
    """Highest band whose predicted swing at 2.0 GHz stays inside the window, and that swing"""
    for band in range(7, -1, -1):
        swing = swing_at_probe * band_gain(band) / band_gain(probe)
        if low <= swing <= high:
            return band, swing
    raise BenchError(f"no band gives a swing of {low * 1e3:.0f} to {high * 1e3:.0f} mV "
                     f"(band {probe}: {swing_at_probe * 1e3:.0f} mV)")


def log(text):
    print(f"[bench] {text}", flush=True)


def until_settled(attempt, lengths, unsettled):
    """Call attempt(length) at each length in turn until it no longer raises unsettled"""
    for index, length in enumerate(lengths):
        try:
            return attempt(length)
        except unsettled as error:
            if index == len(lengths) - 1:
                raise
            log(f"{error}; run again at {lengths[index + 1]:g} times the length")


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def osdi_path():
    path = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def block_file(cell):
    """Transistor block, or its behavioural stand-in where STAND_IN names it"""
    if cell in os.environ.get("STAND_IN", "").split(","):
        return ROOT / "benches" / "behavioural" / f"{cell}.sp"
    return ROOT / "spice" / f"{cell}.sp"


CORNER_HEADER = """* {name} corner
.include {models}
.temp {temp}
.param vdd={vdd} rfac={rfac} cfac={cfac} wfac=1
"""
LIMITS = ROOT / "signoff" / "domsaw.limits.toml"


def corners():
    """Corners of the locked limits, by name: process, temperature, supply and passive factors"""
    try:
        table = tomllib.loads(LIMITS.read_text())
        return {entry["name"]: (entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                float(entry["params"]["rfac"]), float(entry["params"]["cfac"]))
                for entry in table["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{LIMITS}: no corners ({error})") from error


def corner_header(name, process, temp, vdd, rfac, cfac):
    """Corner header with the kit's models under PDK_ROOT"""
    models = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    if not models.is_file():
        raise BenchError(f"missing {models}")
    return CORNER_HEADER.format(name=name, models=models, temp=temp, vdd=vdd, rfac=rfac, cfac=cfac)


class Corner:
    """Header, netlist and folder of one corner, from signoff or from the project

    Outside signoff a corner is a name of the locked limits (tt, ss, ss_cold, ff, ff_cold), or a crossing
    written as process:temp:vdd:rfac (ss:-40:0.665:1.2).
    """

    def __init__(self, corner=None, folder=None):
        if corner is None:
            names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise BenchError("not run by signoff and no --corner given: missing " + ", ".join(missing))
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
            self.process = os.environ.get("SIGNOFF_PROCESS", "")
        else:
            self.name = corner.replace(":", "_")
            bench = pathlib.Path(sys.argv[0]).stem or "bench"
            self.folder = pathlib.Path(folder) if folder else ROOT / "build" / "run" / bench / self.name
            self.folder.mkdir(parents=True, exist_ok=True)
            known = corners()
            if corner in known:
                process, temp, vdd, rfac, cfac = known[corner]
            else:
                try:
                    process, temp, vdd, rfac = corner.split(":")
                    temp, vdd, rfac = float(temp), float(vdd), float(rfac)
                    cfac = rfac
                except ValueError as error:
                    raise BenchError(f"corner {corner}: give a name or process:temp:vdd:rfac") from error
            self.header = self.folder / "corner.spice"
            self.header.write_text(corner_header(self.name, process, temp, vdd, rfac, cfac))
            self.vdd = float(vdd)
            self.temp = float(temp)
            self.process = process
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(block_file(cell).read_text() for cell in CELLS))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.wfac = float(os.environ.get("WFAC", "1"))
        self.pdk = str(pdk_root())

    def preamble(self, title):
        return (f"* {title}\n.include {self.header}\n.param wfac={self.wfac:g}\n"
                f".include {self.netlist}\n")


def simulate(corner, name, deck):
    """Run one ngspice deck in the corner's folder and return its log"""
    deck_path = corner.folder / f"{name}.sp"
    log_path = corner.folder / f"{name}.log"
    deck_path.write_text(deck)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=corner.folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    text += result.stdout
    # ngspice can abort with exit code 0, so the log decides
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + " | ".join(bad[:5]))
    log(f"{name}: {time.time() - start:.0f} s")
    return text


def control(lines, noopiter=True, shunt=False, options=(), klu=True):
    """Control block: one thread, one time scale, the kit's OSDI models"""
    return option_line(noopiter, shunt, options, klu) + control_block(lines)


def option_line(noopiter=True, shunt=False, options=(), klu=True):
    # noopiter goes straight to gmin stepping, the only route to the whole core's operating point.
    # The whole core's bistable flags and sampled nodes also need a 10 Gohm shunt on every node
    # before gmin stepping converges. The start-up bench shows the circuit starting without it.
    # KLU found the whole core's operating point in 148 s where the default solver took over 1,300 s,
    # and gave the same transient; it breaks .noise, so a noise deck passes klu=False.
    options = ((["noopiter"] if noopiter else []) + (["rshunt=1e10"] if shunt else []) + (["klu"] if klu else [])
               + list(options))
    return f".option {' '.join(options)}\n" if options else ""


def control_block(lines):
    return (".control\nset num_threads=1\nset wr_singlescale\n"
            f"pre_osdi {osdi_path()}\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n")


def kit_cell(corner, cell):
    """Copy a kit cell out of the kit netlist with OSDI device names"""
    source = pathlib.Path(corner.pdk) / KIT_NETLIST
    text = source.read_text()
    blocks = [match.group(0) for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*", text) if cell in match.group(1)]
    if not blocks:
        raise BenchError(f"kit cell {cell} not found in {source}")
    body = "\n".join(blocks)
    body = re.sub(r"(?m)^M", "N", body)
    body = re.sub(r" W=[0-9.eE+-]+", "", body)
    path = corner.folder / f"{cell}.sp"
    path.write_text(body + "\n")
    return path


def read_table(path, names):
    time_axis, data = measure.read_wrdata(path, names, single_scale=True)
    data["time"] = time_axis
    return data


def clock_source(node, period=PERIOD, duty=0.5, phase=CLOCK_PHASE, edge=EDGE, name="vclk"):
    """Clock from a 50 ohm source with finite edges, rising edges at phase + k * period"""
    high = duty * period - edge
    low = period - high - 2 * edge
    if high <= 0 or low <= 0:
        raise BenchError(f"clock of {period} s at {duty} duty leaves no flat top or bottom")
    fall = period - phase - low - edge
    while fall < 0:
        fall += period
    return (f"{name} {node}_src 0 pulse({{vdd}} 0 {fall:.6g} {edge:.3g} {edge:.3g} {low:.6g} {period:.6g})\n"
            f"r{name} {node}_src {node} 50\n")


class Session:
    """One ngspice run that stops, takes new source values and goes on, as the logic would drive it

    The deck has no control block. ngspice runs in pipe mode; each command ends with an echo of a
    marker, so every answer is read whole before the next command goes out.
    """

    MARKER = "@@domsaw-done"
    STEP_FAILURE = re.compile(r"(?i)\berror\b|aborted|timestep too small|no such command|unknown model")

    def __init__(self, corner, name, deck, vectors, stop, max_step=2.5e-12):
        self.corner, self.name, self.vectors, self.stop = corner, name, list(vectors), stop
        self.max_step = max_step
        self.time = 0.0
        self.started = False
        deck_path = corner.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log_file = open(corner.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "-n"], cwd=corner.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command(f"osdi {osdi_path()}")
        self.command(f"source {deck_path.name}")
        self.command("save " + " ".join(self.vectors))

    def command(self, text):
        if self.process.poll() is not None:
            raise BenchError(f"{self.name}: ngspice ended ({self.process.returncode}) before '{text}'")
        self.process.stdin.write(f"{text}\necho {self.MARKER}\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log_file.write("".join(answer))
                self.log_file.flush()
                raise BenchError(f"{self.name}: ngspice ended during '{text}'")
            if line.strip() == self.MARKER:
                break
            answer.append(line)
        text_out = "".join(answer)
        self.log_file.write(text_out)
        self.log_file.flush()
        bad = [line for line in answer if self.STEP_FAILURE.search(line) and "echo" not in line]
        if bad:
            raise BenchError(f"{self.name}: ngspice failed at '{text}': " + " | ".join(bad[:5]))
        return text_out

    def run_until(self, until):
        """Simulate on to the first time point past until"""
        if until > self.stop:
            raise BenchError(f"{self.name}: {until} s lies past the run's end at {self.stop} s")
        start = time.time()
        self.command("delete all")
        self.command(f"stop when time > {until:.12g}")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran 1p {self.stop:.6g} 0 {self.max_step:.3g}")
            self.started = True
        # print gives the time to about 7 digits, so a tenth of a picosecond short still counts as there
        self.time = self.last_time()
        if self.time < until - 1e-13:
            raise BenchError(f"{self.name}: the run stopped at {self.time} s before {until} s")
        log(f"{self.name}: to {until * 1e9:.2f} ns in {time.time() - start:.0f} s")

    def last_time(self):
        answer = self.command("print time[length(time)-1]")
        match = re.search(r"=\s*([-+0-9.eE]+)", answer)
        if not match:
            raise BenchError(f"{self.name}: no time in '{answer.strip()}'")
        return float(match.group(1))

    def level(self, vector):
        """Value of a saved vector at the run's last time point"""
        answer = self.command(f"print {vector}[length(time)-1]")
        match = re.search(r"=\s*([-+0-9.eE]+)", answer)
        if not match:
            raise BenchError(f"{self.name}: no value of {vector} in '{answer.strip()}'")
        return float(match.group(1))

    def alter(self, device, value):
        self.command(f"alter {device} {value:.6g}")

    def data(self):
        """Every saved vector so far"""
        path = self.corner.folder / f"{self.name}.txt"
        self.command(f"wrdata {path.name} " + " ".join(self.vectors))
        return read_table(path, self.vectors)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.log_file.close()


def read_ascii_raw(path, at_time):
    """Node voltages of an ngspice ASCII raw file at the point nearest to at_time"""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path}: not an ASCII raw file") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) % count:
        raise BenchError(f"{path}: truncated values")
    table = np.array(numbers).reshape(-1, count)
    row = table[np.argmin(np.abs(table[:, 0] - at_time))]
    return dict(zip(names, row))


def corrector_state(raw_path, at_time):
    """.ic lines of the clock receiver's and corrector's nodes at a time of a run's raw file"""
    lines = []
    for key, value in read_ascii_raw(raw_path, at_time).items():
        node = key[2:-1] if key.startswith("v(") else key
        if "#" in node or key == "time":
            continue
        if node.startswith(("xdcc.", "xinclk.")) or node in ("cki", "ckib", "ckp", "ckn"):
            lines.append(f".ic v({node})={value:.6g}")
    if len(lines) < 5:
        raise BenchError(f"{raw_path.name} gave no node voltages of the corrector")
    return "\n".join(lines) + "\n"


def print_figure(name, value, digits=2):
    """Print a figure as signoff reads it"""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}f}", flush=True)
