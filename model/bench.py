"""Model bench"""
import time

import numpy as np

from model import noise, sequence, sweeps
from model.core import Core
from model.deck import BenchError, log, print_figure
from model.fit import fit_corner

INITIAL_SKEW = 150e-12
ALIGN_FREQUENCIES = (1.6e9, 2.0e9, 2.4e9)
ALIGN_DUTIES = (0.45, 0.55)
SKEW_STEP = 5e-12
TREES = np.arange(0.0, 1000e-12 + 1e-15, 25e-12)
DUTIES = np.linspace(0.45, 0.55, 11)
SIGNOFF_FREQUENCY = 2.0e9


def print_fit(fit):
    """Fitted parameters, in the units a designer reads them in"""
    scale = {"band_swing": (1e3, "mV"), "vcm": (1e3, "mV"), "vwin_lo": (1e3, "mV"), "vwin_hi": (1e3, "mV"),
             "cki_lag": (1e12, "ps"), "servo_tau": (1e12, "ps"), "servo_overshoot": (100, "%"),
             "integrator_noise": (1e24, "pA^2/Hz"), "integrating_cap": (1e15, "fF"), "hold_cap": (1e15, "fF"),
             "ktc_v": (1e6, "uV"), "leak_current": (1e12, "pA"), "lsb_latency": (1e3, "mV"),
             "lsb_offset": (1e3, "mV"), "detector_noise_v": (1e6, "uV"), "detector_offset_sigma": (1e3, "mV"),
             "detector_delay": (1e12, "ps"), "freeze_lag": (1e12, "ps"), "crossing_latency": (1e12, "ps"),
             "replica_latency": (1e12, "ps"), "direct_latency": (1e12, "ps"), "offset_steps": (1e12, "ps"),
             "trip_early": (1e12, "ps"), "trip_late": (1e12, "ps"), "near_windows": (1e12, "ps")}
    for name, (factor, unit) in scale.items():
        value = getattr(fit, name)
        if isinstance(value, dict):
            text = ", ".join(f"{key} {item * factor:.3g}" for key, item in value.items())
        elif isinstance(value, (tuple, list, np.ndarray)):
            text = ", ".join(f"{item * factor:.3g}" for item in value)
        else:
            text = f"{value * factor:.4g}"
        log(f"fit {name}: {text} {unit}")
    cki = ", ".join(f"{duty:g} {error * 100:+.2f} %" for duty, error in fit.cki_duty_error.items())
    log(f"fit cki_duty_error: {cki}")
    log(f"fit slope at band 4: {fit.slope(4) * 1e-9:.3f} mV/ps")
    for key, value in sorted(fit.notes.items()):
        log(f"fit note {key}: {value}")


def initial_tree(fit, frequency=SIGNOFF_FREQUENCY):
    """Tree delay that puts the leaf INITIAL_SKEW behind CLK_IN on the replica legs, as the loop bench does"""
    return float((INITIAL_SKEW - fit.replica_latency) % (1.0 / frequency))


def model_bench(corner):
    start = time.time()
    log(f"corner {corner.name}, vdd {corner.vdd}, wfac {corner.wfac:g}")
    fit = fit_corner(corner)
    print_fit(fit)

    # the logic's calibration at 150 ps initial skew
    tree = initial_tree(fit)
    core = Core(fit, tree)
    driver = sequence.Driver(core)
    try:
        found = sequence.calibrate(core, driver=driver)
    except sequence.SequenceError as error:
        for cycle, text in driver.log:
            log(f"sequence at CKL cycle {cycle}: {text}")
        raise BenchError(f"the model's calibration stopped: {error}") from error
    if found["failed"]:
        raise BenchError(f"the model's band search found no band at {corner.name}")
    band, codes, offsets = found["band"], found["codes"], found["offsets"]
    rise, fall = core.skews()
    static = max(abs(float(np.mean(rise))), abs(float(np.mean(fall))))
    log(f"calibration: band {band}, offset steps {found['steps']} (blocked {found['blocked']}), offset codes "
        f"{offsets[0]}, {offsets[1]}, latency codes {codes[0]}, {codes[1]}, clean wait after the walk "
        f"{found['lock_cycles']} CKL cycles, {found['cycles']} CKL cycles in all, skew in lock "
        f"{np.mean(rise) * 1e12:+.2f} and {np.mean(fall) * 1e12:+.2f} ps")
    print(f"calibration_band = {band}", flush=True)
    print(f"calibration_steps = {found['steps']}", flush=True)
    print(f"calibration_offset_r = {offsets[0]}", flush=True)
    print(f"calibration_offset_f = {offsets[1]}", flush=True)
    print(f"calibration_trim_r = {codes[0]}", flush=True)
    print(f"calibration_trim_f = {codes[1]}", flush=True)

    # random jitter by source
    jitter = noise.random_jitter(fit, band)
    log("random jitter is an estimate from device noise (.noise and kT/C) and simulated slopes, "
        "not the jitter of a transient")
    for source in ("detector", "integrator", "ktc", "gates"):
        if jitter.get(source) is not None:
            log(f"random jitter {source}: {jitter[source] * 1e12:.3f} ps rms on the {jitter['edge']} edge")
    for source, why in jitter.get("not_modelled", {}).items():
        log(f"random jitter {source}: not modelled ({why})")
    noise.plot_jitter(fit, band, corner.folder / f"jitter_{corner.name}.png")
    print_figure("rj_ps", jitter["total"] * 1e12, 3)

    # relock interval, with the logic's tracking and without
    untracked = noise.relock_interval(fit, band, static, tracking=False)
    tracked = noise.relock_interval(fit, band, static, tracking=True, code=max(codes, key=abs))
    for name, result in (("without tracking", untracked), ("with tracking", tracked)):
        log(f"relock interval {name}: {result['cycles']:.4g} cycles, {result['reason']} (drift "
            f"{result['drift_per_cycle'] * 1e15:.3f} fs a cycle, trip {result['threshold'] * 1e12:.1f} ps)")
    print_figure("relock_interval_cycles", untracked["cycles"], 0)
    print_figure("relock_interval_tracked_cycles", tracked["cycles"], 0)

    # leaf duty at input duty of 45 to 55 %
    duty = sweeps.duty_sweep(fit, DUTIES, band=band)
    log(f"duty error worst {duty['worst_signed']:+.3f} % at input duty {duty['worst_duty'] * 100:.1f} % and "
        f"skew {duty['worst_skew'] * 1e12:.0f} ps; {duty['missed']} points missed a crossing")
    print_figure("duty_error_pct", duty["worst"], 3)
    # alignment from every skew and tree, with the walk's codes at 2.0 GHz and cancelling codes elsewhere
    worst = None
    for frequency in ALIGN_FREQUENCIES:
        for duty in (0.5,) + ALIGN_DUTIES:
            signoff_point = frequency == SIGNOFF_FREQUENCY and duty == 0.5
            result = sweeps.alignment_sweep(fit, frequency, duty, band=band if frequency == SIGNOFF_FREQUENCY else None,
                                            codes=codes if signoff_point else None)
            log(f"alignment at {frequency * 1e-9:.1f} GHz and {duty * 100:.0f} % duty, band {result['band']}, codes "
                f"{result['codes'][0]}, {result['codes'][1]}: worst {result['worst']:g} cycles at skew "
                f"{result['worst_skew'] * 1e12:.0f} ps and tree {result['worst_tree'] * 1e12:.0f} ps; "
                f"{result['missed']} points missed a crossing, {result['unescaped']} found no free position, "
                f"narrowest low pulse {result['min_low_pulse'] * 100:.1f} %")
            if signoff_point:
                worst = result["worst"]
    # A point whose acquisition leaves more than the window never aligns, and prints as inf
    if worst is None or np.isnan(worst):
        raise BenchError("alignment at 2.0 GHz has no count")
    print(f"align_cycles_worst = {worst:g}", flush=True)

    log(f"model bench {time.time() - start:.0f} s")
