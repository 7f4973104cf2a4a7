"""Cases of the logic bench"""
from collections import Counter

from cocotb.triggers import FallingEdge

from harness import PS, Bench, from_byte, load_fit
from model import sequence
from model.core import Core
from model.bench import initial_tree

STARTUP_LIMIT = 3000
RELOCK_LIMIT = 400
SKEW_LIMIT = 15 * PS
LOCK_BUDGET = 32
RETRACK_CYCLES = 20
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_cold")


# helpers
def mirror(fit, tree, frequency=2.0e9, duty=0.5, offsets=(0.0, 0.0)):
    """The model's own run of the sequence, for the codes the logic should find"""
    core = Core(fit, tree, frequency, duty, offsets)
    driver = sequence.Driver(core)
    try:
        found = sequence.calibrate(core, driver=driver)
    except sequence.SequenceError as error:
        return {"error": str(error), "log": driver.log}
    return found


def tree_for_skew(fit, skew, frequency=2.0e9):
    """Tree delay that puts the leaf skew behind CLK_IN on the replica legs"""
    return float((skew - fit.replica_latency) % (1.0 / frequency))


def scan_trees(fit, frequency, duty):
    """The model's own sequence at every tree, in 5 ps steps of initial skew over a period"""
    for skew_ps in range(0, int(1.0 / frequency / PS), 5):
        tree = tree_for_skew(fit, skew_ps * PS, frequency)
        found = mirror(fit, tree, frequency, duty)
        if "error" not in found:
            yield tree, found


async def locked(dut, corner, settle=32):
    """A bench at a corner's fit, started, locked and run on for settle cycles"""
    bench = Bench(dut, load_fit(corner))
    await start_and_lock(bench)
    await bench.step(settle)
    return bench


async def start_and_lock(bench, name="LOCK after start-up"):
    """Start-up through the walk to the tracking state; LOCK can come during the walk"""
    await bench.start()
    cycles = await bench.run_until(lambda b: b.out["lock"] and b.state() == "locked", STARTUP_LIMIT)
    bench.check(name, cycles is not None, f"{cycles} CKL cycles, state {bench.state()}, codes {bench.codes()}")
    return cycles


async def settle_and_check_skew(bench, cycles=64, name="skew in lock"):
    """Skew once locked; a relock still under way (a crossing near an edge) is let finish"""
    await bench.step(cycles)
    if not (bench.out["lock"] and bench.state() == "locked"):
        await bench.run_until(lambda b: b.out["lock"] and b.state() == "locked", RELOCK_LIMIT)
        await bench.step(32)
    worst = bench.worst_skew(16)
    rise, fall = bench.skew(16)
    bench.check(name, bench.out["lock"] and worst <= SKEW_LIMIT,
                f"worst {worst / PS:.2f} ps, mean rise {rise / PS:+.2f} and fall {fall / PS:+.2f} ps, "
                f"LOCK {bench.out['lock']}, state {bench.state()}")
    return worst


def check_mirror(bench, expected):
    if "error" in expected:
        bench.check("the model's own sequence runs", False, expected["error"])
        return
    codes = bench.codes()
    want = {"band": expected["band"], "steps": expected["steps"], "offs_r": expected["offsets"][0],
            "offs_f": expected["offsets"][1], "trim_r": expected["codes"][0], "trim_f": expected["codes"][1]}
    slack = {"band": 0, "steps": 0, "offs_r": 1, "offs_f": 1, "trim_r": 2, "trim_f": 2}
    far = {name: (codes[name], want[name]) for name in want if abs(codes[name] - want[name]) > slack[name]}
    bench.check("codes as the model's sequence finds them (band and steps equal, offsets 1 LSB, trims 2 LSB)",
                not far, f"logic {codes}, model {want}" + (f", apart: {far}" if far else ""))


def relock_timing(bench, start):
    """R3 and R11 from the records after start: re-tracking before ARM, LOCK after alignment"""
    records = bench.records[start:]
    bypass = next((i for i, r in enumerate(records) if r["byp"]), None)
    armed = next((i for i, r in enumerate(records) if bypass is not None and i > bypass and r["arm"]), None)
    if bypass is None or armed is None:
        bench.check("relock re-tracks before ARM", False, f"bypass at {bypass}, ARM at {armed}")
        return
    retrack = 4 * (armed - bypass)
    bench.check(f"relock re-tracks at least {RETRACK_CYCLES} input cycles before ARM", retrack >= RETRACK_CYCLES,
                f"{retrack} input cycles from BYP to ARM")
    lock_after_alignment(bench, start + armed)


def lock_after_alignment(bench, armed, name="LOCK within 32 input cycles of alignment"):
    """LOCK no later than 32 input cycles after the first CKL cycle with every FB edge within 15 ps"""
    aligned = bench.first_aligned(armed)
    locked = next((armed + i for i, r in enumerate(bench.records[armed:]) if r["lock"]), None)
    if aligned is None or locked is None:
        bench.check(name, False, f"aligned {aligned}, LOCK {locked}")
        return
    bench.check(name, 4 * (locked - aligned) <= LOCK_BUDGET,
                f"{4 * (locked - aligned)} input cycles (alignment at CKL {aligned}, LOCK at {locked})")


async def relocks(bench):
    return await bench.read_register("relocks")


# start-up at each corner's fit
async def startup(dut, corner, frequency=2.0e9, duty=0.5, offsets=(0.0, 0.0)):
    fit = load_fit(corner)
    bench = Bench(dut, fit, None, frequency, duty, offsets)
    await start_and_lock(bench)
    armed = next((i for i, record in enumerate(bench.records) if record["arm"] and not record["az"]), None)
    walk_end = next((i for i, record in enumerate(bench.records) if record["status"] == 7), None)
    unmasked = [record["cycle"] for record in bench.records[:walk_end] if record["tripen"]]
    bench.check("TRIP2 stays masked from ARM until the calibration ends", armed is not None and
                walk_end is not None and not unmasked, f"ARM at CKL {armed}, walk ends at {walk_end}, "
                f"TRIPEN before it at {unmasked[:4]}")
    # without an ARM the timing is searched from past the last record, so it fails
    lock_after_alignment(bench, len(bench.records) if armed is None else armed,
                         "LOCK at start-up within 32 input cycles of alignment")
    check_mirror(bench, mirror(fit, bench.tree, frequency, duty, offsets))
    await settle_and_check_skew(bench)
    status = await bench.read_register("status")
    bench.check("STATUS reads locked and calibrated", status & 0x9F == 0x98, f"STATUS {status:08b}")
    return bench


# an input outside every band
async def out_of_range(dut, corner, frequency):
    fit = load_fit(corner)
    bench = Bench(dut, fit, None, frequency)
    await bench.start()
    cycles = await bench.run_until(lambda b: b.state() == "band search failed", STARTUP_LIMIT)
    bench.check("band search fails", cycles is not None, f"state {bench.state()} after {cycles} CKL cycles")
    await bench.step(32)
    bench.check("failed cleanly: bypass, disarmed, LOCK low",
                bench.out["byp"] and not bench.out["arm"] and not bench.out["lock"] and
                bench.state() == "band search failed", f"pins {bench.pins}, LOCK {bench.out['lock']}")
    status = await bench.read_register("status")
    bench.check("STATUS[5] says the band search failed", status & 0x20 and not status & 0x10,
                f"STATUS {status:08b}")
    return bench


# the forwarded clock stops for 200 ns
async def clock_stop(dut, corner):
    fit = load_fit(corner)
    bench = Bench(dut, fit)
    await start_and_lock(bench)
    seen = await bench.stop_clock(200e-9)
    lost = [entry for entry in seen if entry[0]]
    bench.check("CLK_LOST rises while the clock is stopped", len(lost) > 0, f"{len(lost)} of {len(seen)} steps")
    bench.check("CLK_LOST clears LOCK, forces bypass and STATUS reads no clock",
                lost and all(not lock and status == 15 and byp and not arm for _, lock, status, byp, arm in lost),
                f"last step: {seen[-1] if seen else None}")
    cycles = await bench.run_until(lambda b: b.out["lock"], STARTUP_LIMIT)
    bench.check("LOCK again after the clock returns", cycles is not None, f"{cycles} CKL cycles")
    await settle_and_check_skew(bench)
    return bench


# a reset in the middle of a state
async def reset_in(dut, corner, state):
    fit = load_fit(corner)
    bench = Bench(dut, fit)
    await bench.start()
    if state in ("locked", "relock"):
        await bench.run_until(lambda b: b.out["lock"], STARTUP_LIMIT)
        await bench.step(16)
        if state == "relock":
            bench.core.set_tree(bench.core.tree + 100 * PS)
    cycles = await bench.run_until(lambda b: b.state() == state, STARTUP_LIMIT)
    bench.check(f"reaches {state}", cycles is not None, f"state {bench.state()}")
    await bench.step(1)
    dut.rst_n.value = 0
    await FallingEdge(dut.ckl)
    bench.read()
    pins = bench.pins
    bench.check("reset: LOCK low, bypass, disarmed, capacitors held, STATUS reset",
                not bench.out["lock"] and pins["byp"] and not pins["arm"] and not pins["az"] and pins["rstint"]
                and bench.out["status"] == 0, f"out {bench.out}")
    await bench.step(3)
    dut.rst_n.value = 1
    cycles = await bench.run_until(lambda b: b.out["lock"], STARTUP_LIMIT)
    bench.check("LOCK after the reset", cycles is not None, f"{cycles} CKL cycles")
    mode = await bench.read_register("mode")
    bench.check("registers back at their reset values", mode == 0, f"MODE {mode:08b}")
    await settle_and_check_skew(bench)
    return bench


# register writes in lock
async def registers(dut, corner):
    bench = await locked(dut, corner)
    codes = bench.codes()
    values = {name: await bench.read_register(name) for name in
              ("mode", "band", "trim_r", "trim_f", "status", "relocks", "offs_r", "offs_f")}
    read_back = {"band": values["band"] & 7, "steps": values["band"] >> 3 & 7,
                 "trim_r": from_byte(values["trim_r"]), "trim_f": from_byte(values["trim_f"]),
                 "offs_r": from_byte(values["offs_r"]), "offs_f": from_byte(values["offs_f"])}
    bench.check("registers read the codes in use", all(read_back[k] == codes[k] for k in read_back),
                f"read {read_back}, pins {codes}")
    bench.check("MODE and RELOCKS read zero in lock", values["mode"] == 0 and values["relocks"] == 0,
                f"MODE {values['mode']}, RELOCKS {values['relocks']}")

    async def expect(what, register, value, taken):
        before = bench.codes()
        await bench.write(register, value)
        status = await bench.read_register("status")
        again = await bench.read_register("status")
        ignored = bool(status & 0x40)
        bench.check(f"{what}: {'taken' if taken else 'ignored, STATUS[6] set, cleared by its read'}",
                    ignored != taken and not again & 0x40, f"STATUS {status:08b} then {again:08b}")
        after = bench.codes()
        moved = {k: (before[k], after[k]) for k in before if k not in ("trim_r", "trim_f") and before[k] != after[k]}
        bench.check(f"{what}: band, steps and offsets unchanged, LOCK held", not moved and bench.out["lock"],
                    f"moved {moved}, LOCK {bench.out['lock']}")

    # each register with its own value, then values that mean nothing
    await expect("MODE written with lock mode", "mode", 0, True)
    for name in ("band", "trim_r", "trim_f", "offs_r", "offs_f"):
        await expect(f"{name.upper()} written without its override", name, values[name], False)
    await expect("STATUS written", "status", values["status"], False)
    await expect("RELOCKS written", "relocks", 0x55, False)
    await expect("MODE with mode 3", "mode", 0x03, False)
    await expect("MODE with reserved bits", "mode", 0x0C, False)
    await expect("MODE overriding the latency trims", "mode", 0x20, True)
    await expect("TRIM_R of -128", "trim_r", 0x80, False)
    await expect("TRIM_R with its own value under override", "trim_r", values["trim_r"], True)
    await expect("MODE overriding the offset trims", "mode", 0x60, True)
    await expect("OFFS_F of 100", "offs_f", 100, False)
    await expect("MODE overriding the band", "mode", 0x70, True)
    await expect("BAND with bits 7:6 set", "band", 0xC0 | values["band"], False)
    await expect("MODE back to lock with no override", "mode", 0, True)
    count = await relocks(bench)
    bench.check("no relock from any register write", count == 0, f"RELOCKS {count}")
    await settle_and_check_skew(bench)
    return bench


# forced relock
async def forced_relock(dut, corner):
    bench = await locked(dut, corner)
    codes = bench.codes()
    start = len(bench.records)
    await bench.write("mode", 0x80)
    dropped = await bench.run_until(lambda b: not b.out["lock"], 16)
    bench.check("LOCK drops on a forced relock", dropped is not None, "")
    cycles = await bench.run_until(lambda b: b.out["lock"], RELOCK_LIMIT)
    bench.check("LOCK again after the forced relock", cycles is not None, f"{cycles} CKL cycles")
    relock_timing(bench, start)
    count = await relocks(bench)
    bench.check("RELOCKS counts one", count == 1, f"RELOCKS {count}")
    after = bench.codes()
    bench.check("the relock keeps the codes in hand", abs(after["trim_r"] - codes["trim_r"]) <= 1 and
                abs(after["trim_f"] - codes["trim_f"]) <= 1 and after["band"] == codes["band"],
                f"before {codes}, after {after}")
    await settle_and_check_skew(bench)
    return bench


# tree steps in lock
async def tree_step(dut, corner, step):
    bench = await locked(dut, corner)
    start = len(bench.records)
    bench.core.set_tree(bench.core.tree + step)
    tripped = await bench.run_until(lambda b: not b.out["lock"], 32)
    bench.check(f"a tree step of {step / PS:.0f} ps clears LOCK", tripped is not None, f"{tripped} CKL cycles")
    cycles = await bench.run_until(lambda b: b.out["lock"], RELOCK_LIMIT)
    bench.check("LOCK again after the relock", cycles is not None, f"{cycles} CKL cycles, codes {bench.codes()}")
    relock_timing(bench, start)
    await settle_and_check_skew(bench, 128)
    return bench


async def half_period(dut, corner):
    """T1 at T/2 - 10 ps, a tree step to T/2 + 10 ps between acquisitions, then one across T/2"""
    fit = load_fit(corner)
    period = 0.5e-9
    bench = Bench(dut, fit, tree_for_skew(fit, period / 2 - 10 * PS))
    await start_and_lock(bench, "LOCK at T1 = T/2 - 10 ps")
    await settle_and_check_skew(bench, 32, "skew in lock at T1 = T/2 - 10 ps")
    bench.core.set_tree(bench.core.tree + 20 * PS)
    await bench.write("mode", 0x80)
    cycles = await bench.run_until(lambda b: b.out["lock"] and b.state() == "locked", RELOCK_LIMIT)
    bench.check("LOCK after a relock at T1 = T/2 + 10 ps", cycles is not None, f"{cycles} CKL cycles")
    await settle_and_check_skew(bench, 64, "skew in lock at T1 = T/2 + 10 ps")
    start = len(bench.records)
    bench.core.set_tree(bench.core.tree + period / 2)
    await bench.run_until(lambda b: not b.out["lock"], 32)
    cycles = await bench.run_until(lambda b: b.out["lock"], RELOCK_LIMIT)
    bench.check("LOCK after a tree step of T/2", cycles is not None, f"{cycles} CKL cycles")
    relock_timing(bench, start)
    await settle_and_check_skew(bench, 128, "skew in lock after the step across T/2")
    return bench


# input duty
async def duty_step(dut, corner):
    """Input duty steps from 50 to 45 % in lock, then two forced relocks: no endless relocking"""
    bench = await locked(dut, corner)
    bench.core.set_duty(0.45)
    await bench.step(1500)
    count = await relocks(bench)
    bench.check("the duty step alone relocks at most once", count <= 1, f"RELOCKS {count}")
    await settle_and_check_skew(bench, 16, "skew after the duty step, tracked in lock")
    for attempt in (1, 2):
        await bench.write("mode", 0x80)
        cycles = await bench.run_until(lambda b: b.out["lock"] and b.state() == "locked", 2 * RELOCK_LIMIT)
        bench.check(f"forced relock {attempt} at 45 % duty locks and ends its refinement", cycles is not None,
                    f"{cycles} CKL cycles, state {bench.state()}")
        await bench.step(600)
    count = await relocks(bench)
    bench.check("no endless relocking after the duty step", count <= 4, f"RELOCKS {count}")
    rerun = sum(1 for record in bench.records if record["status"] == 6 and record["lock"])
    bench.check("a relock whose first samples repeat the last one's sign reruns the walk under LOCK", rerun > 0,
                f"{rerun} CKL cycles of the walk with LOCK high")
    await settle_and_check_skew(bench, 16, "skew after the relocks at 45 % duty")
    return bench


# K10: a falling crossing that the trim walks toward a switching edge
async def trough(dut, corner, frequency, duty):
    """From the first tree at which the model's own walk loses a crossing and adds an offset step"""
    fit = load_fit(corner)
    tree, expected = next(((tree, found) for tree, found in scan_trees(fit, frequency, duty) if found["losses"]),
                          (None, None))
    bench = Bench(dut, fit, tree, frequency, duty)
    if not bench.check("a tree where the walk reaches a switching edge", tree is not None,
                       f"tree {tree / PS:.0f} ps; the model's sequence ends with {expected['steps']} steps"
                       if tree is not None else f"none at {frequency / 1e9:.1f} GHz and {duty * 100:.0f} % duty"):
        return bench
    await start_and_lock(bench)
    steps_seen = sorted({record["steps"] for record in bench.records})
    count = await relocks(bench)
    bench.check("the logic steps back, adds an offset step and relocks", count >= 1 and len(steps_seen) > 1,
                f"RELOCKS {count}, step counts used {steps_seen}")
    await settle_and_check_skew(bench)
    return bench


# K13: slow drift of the crossing latency in lock
async def drift(dut, corner, total=8 * PS, cycles=4000, after=3000):
    bench = await locked(dut, corner, 64)
    fit = bench.fit
    start = dict(bench.codes())
    fall_note = "crossing_latency_fall" in fit.notes
    worst = 0.0
    for _ in range(cycles):
        fit.crossing_latency += total / cycles
        if fall_note:
            fit.notes["crossing_latency_fall"] += total / cycles
        await bench.step()
        worst = max(worst, bench.worst_skew(1))
    count = await relocks(bench)
    bench.check("the drift is tracked with no relock", count == 0 and bench.out["lock"],
                f"RELOCKS {count}, LOCK {bench.out['lock']}")
    moved = (bench.codes()["trim_r"] - start["trim_r"], bench.codes()["trim_f"] - start["trim_f"])
    bench.check("the latency codes follow the drift", moved[0] < 0 and moved[1] < 0,
                f"codes moved by {moved[0]} and {moved[1]} for {total / PS:.1f} ps")
    bench.check("skew stays within the limit while drifting", worst <= SKEW_LIMIT, f"worst {worst / PS:.2f} ps")
    settle = len(bench.records)
    await bench.step(after)
    held = [(record["trim_r"], record["trim_f"]) for record in bench.records[settle + after // 3:]]
    for index, edge in enumerate(("rise", "fall")):
        values = [pair[index] for pair in held]
        mode, count = Counter(values).most_common(1)[0]
        spread = max(abs(value - mode) for value in values)
        bench.check(f"no dither on the {edge} code once the drift stops (one code, one-LSB probes only)",
                    spread <= 1 and count >= 0.85 * len(values),
                    f"code {mode} for {100 * count / len(values):.0f} % of {len(values)} CKL cycles, "
                    f"spread {spread} LSB")
    await settle_and_check_skew(bench, 16)
    return bench


# K11: escape from the blocked arc's early end
async def escape(dut, corner, frequency, duty):
    """From the tree whose first escape check is blocked at the most step counts"""
    fit = load_fit(corner)
    tree, expected = max(scan_trees(fit, frequency, duty), key=lambda item: len(item[1]["first_blocked"]))
    blocked = expected["first_blocked"]
    bench = Bench(dut, fit, tree, frequency, duty)
    bench.check("a tree whose escape check is blocked", blocked, f"tree {tree / PS:.0f} ps, counts blocked {blocked}")
    await start_and_lock(bench)
    jumps = [abs(b["steps"] - a["steps"]) for a, b in zip(bench.records, bench.records[1:])]
    bench.check("offset steps change one at a time", max(jumps, default=0) <= 1, f"largest change {max(jumps)}")
    check_mirror(bench, expected)
    await settle_and_check_skew(bench)
    return bench


# detector offsets
async def detector_offset(dut, corner, detector, sigmas):
    fit = load_fit(corner)
    offset = sigmas * fit.detector_offset_sigma
    offsets = (offset, 0.0) if detector == "r" else (0.0, offset)
    bench = Bench(dut, fit, None, 2.0e9, 0.5, offsets)
    await start_and_lock(bench)
    check_mirror(bench, mirror(fit, bench.tree, 2.0e9, 0.5, offsets))
    code = bench.codes()[f"offs_{detector}"]
    base = mirror(fit, bench.tree)
    zero = base["offsets"][0 if detector == "r" else 1] if "error" not in base else 0
    moved = (code - zero) * fit.lsb_offset
    bench.check(f"the auto-zero takes up the {sigmas:+g} sigma offset of {detector.upper()}",
                abs(abs(moved) - abs(offset)) <= 1.5 * fit.lsb_offset,
                f"offset {offset * 1e3:+.2f} mV, code {code} against {zero} without it, {moved * 1e3:+.2f} mV")
    await settle_and_check_skew(bench)
    return bench


# modes
async def modes(dut, corner):
    bench = await locked(dut, corner)
    await bench.write("mode", 1)
    codes = bench.codes()
    bench.core.set_tree(bench.core.tree + 100 * PS)
    await bench.step(200)
    count = await relocks(bench)
    bench.check("hold mode never relocks", count == 0 and bench.state() == "hold" and not bench.pins["tripen"],
                f"RELOCKS {count}, state {bench.state()}, TRIPEN {bench.pins['tripen']}")
    bench.check("hold mode clears LOCK on a trip and keeps its codes",
                not bench.out["lock"] and bench.codes() == codes, f"LOCK {bench.out['lock']}, codes {bench.codes()}")
    await bench.write("mode", 0)
    cycles = await bench.run_until(lambda b: b.out["lock"] and b.state() == "locked", RELOCK_LIMIT)
    bench.check("lock mode relocks after hold", cycles is not None, f"{cycles} CKL cycles")
    await settle_and_check_skew(bench)
    await bench.write("mode", 2)
    await bench.step(16)
    bench.check("bypass mode: BYP, disarmed, LOCK low, idle",
                bench.pins["byp"] and not bench.pins["arm"] and not bench.out["lock"] and bench.state() == "bypass",
                f"pins {bench.pins}, state {bench.state()}")
    await bench.write("mode", 0)
    cycles = await bench.run_until(lambda b: b.out["lock"], RELOCK_LIMIT)
    bench.check("lock mode relocks after bypass", cycles is not None, f"{cycles} CKL cycles")
    await settle_and_check_skew(bench)
    return bench


# the bench's cases: name -> (coroutine, corner, options)
CASES = {}
for _corner in CORNERS:
    CASES[f"startup_{_corner}"] = (startup, _corner, {})
    CASES[f"tree_step_100ps_{_corner}"] = (tree_step, _corner, {"step": 100 * PS})
CASES["below_range"] = (out_of_range, "tt", {"frequency": 0.2e9})
CASES["above_range"] = (out_of_range, "tt", {"frequency": 12e9})
CASES["clock_stop_200ns"] = (clock_stop, "tt", {})
for _state in ("capacitor reset", "band search", "escape check", "auto-zero", "acquisition", "calibration",
               "locking", "locked", "relock"):
    CASES[f"reset_in_{_state.replace(' ', '_').replace('-', '_')}"] = (reset_in, "tt", {"state": _state})
CASES["register_writes"] = (registers, "tt", {})
CASES["forced_relock"] = (forced_relock, "tt", {})
CASES["half_period"] = (half_period, "tt", {})
CASES["tree_step_250ps"] = (tree_step, "tt", {"step": 250 * PS})
for _frequency in (1.6e9, 2.0e9, 2.4e9):
    for _duty in (0.45, 0.55):
        CASES[f"duty_{_duty * 100:.0f}_{_frequency / 1e9:.1f}GHz"] = (startup, "tt", {"frequency": _frequency,
                                                                                      "duty": _duty})
CASES["duty_step_50_to_45"] = (duty_step, "tt", {})
CASES["trough_1.6GHz_45"] = (trough, "tt", {"frequency": 1.6e9, "duty": 0.45})
CASES["drift_in_lock"] = (drift, "tt", {})
for _frequency in (1.6e9, 2.4e9):
    for _duty in (0.45, 0.55):
        CASES[f"escape_{_frequency / 1e9:.1f}GHz_{_duty * 100:.0f}"] = (escape, "tt", {"frequency": _frequency,
                                                                                     "duty": _duty})
CASES["offset_3sigma_r"] = (detector_offset, "tt", {"detector": "r", "sigmas": 3.0})
CASES["offset_3sigma_f"] = (detector_offset, "tt", {"detector": "f", "sigmas": -3.0})
CASES["modes"] = (modes, "tt", {})
