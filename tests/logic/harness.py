"""domsaw_ctrl around the model's core"""
import pathlib
import sys

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import fit_file  # noqa: E402
from model.bench import initial_tree  # noqa: E402
from model.core import Core  # noqa: E402

FITS = ROOT / "tests" / "cases" / "fits"
CKL_NS = 2
PS = 1e-12
FLAGS = ("early", "late", "sign_r", "sign_f", "trip2", "fired_r", "fired_f", "fired_hi", "fired_lo", "d1",
         "stop")
OUTPUTS = ("lock", "status", "arm", "az", "byp", "tripen", "rstint", "clrflags", "offs", "band", "tr_sign",
           "tr_mag", "tf_sign", "tf_mag", "or_sign", "or_mag", "of_sign", "of_mag", "reg_ack", "reg_rdata")
ADDRESSES = {"mode": 0, "band": 1, "trim_r": 2, "trim_f": 3, "status": 4, "relocks": 5, "offs_r": 6, "offs_f": 7}
THERMOMETER = {0b0000: 0, 0b0001: 1, 0b0011: 2, 0b0111: 3, 0b1111: 4}
STATES = {0: "reset", 1: "capacitor reset", 2: "band search", 3: "escape check", 4: "auto-zero",
          5: "acquisition", 6: "calibration", 7: "locking", 8: "locked", 9: "hold", 10: "relock", 11: "bypass",
          12: "band search failed", 13: "no crossing", 15: "no clock"}


# the bench of the running case, so that its checks survive a crash
CURRENT = []


class Unknown(RuntimeError):
    """An output of the logic read X or Z"""


def load_fit(corner):
    return fit_file.load(FITS / f"{corner}.json")


def signed(sign, magnitude):
    return -magnitude if sign else magnitude


def to_byte(value):
    return value & 0xFF


def from_byte(value):
    return value - 256 if value & 0x80 else value


class Bench:
    """One CKL cycle a step: the logic's pins go to the core, the core's flags back to the logic"""

    def __init__(self, dut, fit, tree=None, frequency=2.0e9, duty=0.5, offsets=(0.0, 0.0)):
        self.dut = dut
        self.fit = fit
        self.frequency = frequency
        self.tree = initial_tree(fit, frequency) if tree is None else tree
        self.core = Core(fit, self.tree, frequency, duty, offsets)
        self.cycle = 0
        self.records = []
        self.checks = []
        self.clock = None
        self.pins = {}
        self.out = {}
        CURRENT.append(self)

    # checks
    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.checks.append({"name": name, "ok": ok, "detail": detail})
        self.dut._log.info(f"{'pass' if ok else 'FAIL'}: {name}{': ' + detail if detail else ''}")
        return ok

    # clock and reset
    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in FLAGS + ("near_flag", "clk_lost", "reg_req", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.read()
        self.start_clock()
        for _ in range(reset_cycles):
            await FallingEdge(dut.ckl)
        dut.rst_n.value = 1

    def start_clock(self):
        self.clock = Clock(self.dut.ckl, CKL_NS, unit="ns")
        self.clock.start(start_high=False)

    # pins
    def read(self):
        """The logic's outputs, as numbers, and the core's pins from them"""
        values, unknown = {}, []
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                unknown.append(f"{name}={value}")
                continue
            values[name] = int(value)
        if unknown:
            raise Unknown(f"cycle {self.cycle}: {', '.join(unknown)}")
        if values["offs"] not in THERMOMETER:
            raise Unknown(f"cycle {self.cycle}: offset steps {values['offs']:04b} are not a thermometer code")
        self.out = values
        self.pins = {"arm": bool(values["arm"]), "az": bool(values["az"]), "byp": bool(values["byp"]),
                     "tripen": bool(values["tripen"]), "steps": THERMOMETER[values["offs"]],
                     "band": values["band"], "rstint": bool(values["rstint"]), "clrflags": bool(values["clrflags"]),
                     "trim_r": signed(values["tr_sign"], values["tr_mag"]),
                     "trim_f": signed(values["tf_sign"], values["tf_mag"]),
                     "offs_r": signed(values["or_sign"], values["or_mag"]),
                     "offs_f": signed(values["of_sign"], values["of_mag"])}
        return values

    def drive(self, flags):
        for name in FLAGS:
            getattr(self.dut, name).value = int(bool(flags[name]))
        self.dut.near_flag.value = int(bool(flags["near"]))
        self.dut.clk_lost.value = int(bool(flags["clk_lost"]))

    async def step(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.ckl)
            self.read()
            flags = self.core.step(self.pins)
            self.drive(flags)
            self.record(flags)
            self.cycle += 1

    def record(self, flags):
        rise, fall = self.core.skews()
        self.records.append({"cycle": self.cycle, "lock": self.out["lock"], "status": self.out["status"],
                             "byp": self.out["byp"], "arm": self.out["arm"], "flags": flags, **self.pins,
                             "rise": rise.tolist(), "fall": fall.tolist(), "tree": self.core.tree,
                             "period": 1.0 / self.frequency if self.frequency else 0.0})

    async def run_until(self, predicate, limit):
        """Cycles stepped until predicate(bench) holds, or None after limit"""
        for count in range(limit):
            if predicate(self):
                return count
            await self.step()
        return count + 1 if predicate(self) else None

    # the forwarded clock stopping
    async def stop_clock(self, seconds):
        """CLK_IN stops, so CKL stops too; the core runs on and raises CLK_LOST"""
        period = 1.0 / self.frequency
        self.clock.stop()
        self.core.set_frequency(0.0)
        steps = int(round(seconds / (4 * period)))
        lost_seen = []
        for _ in range(steps):
            flags = self.core.step(self.pins)
            self.drive(flags)
            await Timer(CKL_NS, unit="ns")
            self.read()
            lost_seen.append((flags["clk_lost"], self.out["lock"], self.out["status"], self.out["byp"],
                              self.out["arm"]))
            self.record(flags)
        self.core.set_frequency(self.frequency)
        self.start_clock()
        return lost_seen

    # register port, four-phase
    async def access(self, register, value=None, limit=16):
        dut = self.dut
        dut.reg_addr.value = ADDRESSES[register] if isinstance(register, str) else register
        dut.reg_we.value = int(value is not None)
        dut.reg_wdata.value = to_byte(value) if value is not None else 0
        dut.reg_req.value = 1
        if await self.run_until(lambda bench: bench.out["reg_ack"], limit) is None:
            raise RuntimeError(f"no REG_ACK for {register} within {limit} cycles")
        data = self.out["reg_rdata"]
        dut.reg_req.value = 0
        if await self.run_until(lambda bench: not bench.out["reg_ack"], limit) is None:
            raise RuntimeError(f"REG_ACK still high {limit} cycles after REQ fell")
        return data

    async def write(self, register, value):
        return await self.access(register, value)

    async def read_register(self, register):
        return await self.access(register)

    # readings
    def state(self):
        return STATES.get(self.out["status"], f"state {self.out['status']}")

    def codes(self):
        return {name: self.pins[name] for name in ("band", "steps", "trim_r", "trim_f", "offs_r", "offs_f")}

    def skew(self, cycles=16):
        """Mean skew of each edge over the last cycles, in s"""
        rise = [value for record in self.records[-cycles:] for value in record["rise"]]
        fall = [value for record in self.records[-cycles:] for value in record["fall"]]
        if not rise or not fall:
            return float("nan"), float("nan")
        return float(np.mean(rise)), float(np.mean(fall))

    def worst_skew(self, cycles=16):
        """Largest skew magnitude of any edge over the last cycles, in s"""
        values = [abs(value) for record in self.records[-cycles:] for value in record["rise"] + record["fall"]]
        return max(values) if values else float("nan")

    def first_aligned(self, start, limit=15 * PS):
        """Input cycle, counted from the record at start, of the first FB edge pair within limit, or None"""
        for index, record in enumerate(self.records[start:]):
            edges = record["rise"] + record["fall"]
            if edges and max(abs(value) for value in edges) <= limit:
                return start + index
        return None
