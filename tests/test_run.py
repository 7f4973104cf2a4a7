# Loop bench decisions
import numpy as np
import pytest

from model import run
from model.deck import BenchError

PERIOD = run.PERIOD


# escape check
def test_escape_needed_near_a_switching_edge():
    assert run.escape_needed(150e-12, 153e-12)
    assert run.escape_needed(150e-12, 153e-12 + PERIOD / 2)
    assert run.escape_needed(120e-12, 153e-12)


def test_escape_not_needed_mid_ramp():
    assert not run.escape_needed(275e-12, 153e-12)
    assert not run.escape_needed(150e-12, 30e-12)


def test_escape_window_is_40_ps_on_both_sides():
    assert run.escape_needed(200e-12 + 39e-12, 200e-12)
    assert run.escape_needed(200e-12 - 39e-12, 200e-12)
    assert not run.escape_needed(200e-12 + 41e-12, 200e-12)
    assert not run.escape_needed(200e-12 - 41e-12, 200e-12)


def test_escape_wraps_the_period():
    assert run.escape_needed(PERIOD - 5e-12, 10e-12)
    assert run.escape_needed(5e-12, PERIOD - 10e-12)


# trim codes
@pytest.mark.parametrize("code, sign, bits", [(0, 0, [0] * 7), (5, 0, [1, 0, 1, 0, 0, 0, 0]),
                                              (-6, 1, [0, 1, 1, 0, 0, 0, 0]), (100, 0, [0, 0, 1, 0, 0, 1, 1]),
                                              (127, 0, [1] * 7), (-300, 1, [1] * 7)])
def test_code_bits(code, sign, bits):
    assert run.code_bits(code) == (sign, bits)


def test_code_bits_of_the_offset_code():
    assert run.code_bits(-40, run.OFFSET_BITS) == (1, [0, 0, 0, 1, 0, 1])
    assert run.code_bits(70, run.OFFSET_BITS) == (0, [1] * 6)


# presets
def test_presets_map_integrator_nodes_into_the_core():
    lines = run.presets({"time": 0.0, "v(xinta.za)": 0.3488, "v(c1)": 0.44, "v(xdcc.ctrl)": 0.35,
                         "v(xfoo.bar)": 0.1, "i(vdd)": -1e-4})
    assert ".ic v(xcore.xinta.za)=0.3488" in lines
    assert ".ic v(xcore.c1)=0.44" in lines
    assert ".ic v(xcore.xdcc.ctrl)=0.35" in lines
    assert "xfoo" not in lines and "vdd" not in lines


def test_presets_fail_when_empty():
    with pytest.raises(run.BenchError):
        run.presets({"time": 0.0, "v(other)": 0.1})


# raw file
def test_read_ascii_raw_picks_the_nearest_point(tmp_path):
    raw = tmp_path / "a.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                   "\t1\tv(c1)\tvoltage\nValues:\n 0\t0.0\n\t0.30\n 1\t1e-9\n\t0.40\n")
    assert run.read_ascii_raw(raw, 0.9e-9)["v(c1)"] == pytest.approx(0.40)
    assert run.read_ascii_raw(raw, 0.1e-9)["v(c1)"] == pytest.approx(0.30)


def test_read_ascii_raw_rejects_garbage(tmp_path):
    raw = tmp_path / "b.raw"
    raw.write_text("not a raw file\n")
    with pytest.raises(run.BenchError):
        run.read_ascii_raw(raw, 0.0)
    with pytest.raises(FileNotFoundError):
        run.read_ascii_raw(tmp_path / "missing.raw", 0.0)


def test_read_ascii_raw_rejects_a_truncated_file(tmp_path):
    raw = tmp_path / "c.raw"
    raw.write_text("No. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(c1)\tvoltage\n"
                   "Values:\n 0\t0.0\n\t0.30\n 1\t1e-9\n")
    with pytest.raises(run.BenchError):
        run.read_ascii_raw(raw, 0.0)


# corner environment
def test_corner_needs_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(run.BenchError):
        run.Corner()


# tree sizing
def test_tree_for_known_answer():
    stages, load = run.tree_for(335e-12, 8.8e-12, 20e-12)
    assert stages == 18
    assert load == pytest.approx(1e-15 + 4e-15 * (335e-12 / 18 - 8.8e-12) / 11.2e-12)


def test_tree_for_uses_an_even_count():
    for delay in (40e-12, 95e-12, 150e-12, 333e-12):
        stages, load = run.tree_for(delay, 8e-12, 20e-12)
        assert stages % 2 == 0
        assert 1e-15 <= load <= 5e-15 * (1 + 1e-9)


def test_tree_for_rejects_bad_inputs():
    with pytest.raises(run.BenchError):
        run.tree_for(5e-12, 8e-12, 20e-12)
    with pytest.raises(run.BenchError):
        run.tree_for(100e-12, 20e-12, 8e-12)


# offset steps
def test_steps_needed_counts_steps_out_of_the_window():
    # the rising edge sits 3 ps after a switching edge; 45 ps steps clear it with one step
    assert run.steps_needed(153e-12, 45e-12, 150e-12) == 1
    # 20 ps steps need two to pass the 40 ps window
    assert run.steps_needed(153e-12, 20e-12, 150e-12) == 2


def test_steps_needed_zero_when_clear():
    assert run.steps_needed(275e-12, 45e-12, 150e-12) == 0


def test_steps_needed_fails_when_no_count_clears():
    with pytest.raises(run.BenchError):
        run.steps_needed(150e-12, 1e-12, 150e-12)


# measurements of the loop run
def square(time_axis, delay, vdd=0.7):
    """A 50 % square wave of PERIOD with 10 ps edges, rising at delay + k * PERIOD"""
    import numpy as np
    phase = (time_axis - delay) % PERIOD
    edge = 10e-12
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def record(delay_out, stop=5e-9, silent_until=0.0):
    import numpy as np
    time_axis = np.arange(0, stop, 1e-12)
    out = square(time_axis, delay_out)
    out[time_axis < silent_until] = 0.0
    return {"time": time_axis, "v(clk_in)": square(time_axis, 75e-12), "v(clkout)": out}


def test_latency_known_answer():
    data = record(75e-12 + 120e-12)
    assert run.latency(data, "v(clkout)", 0.7, 5e-9) == pytest.approx(120e-12, abs=0.2e-12)


def test_latency_wraps_the_period():
    data = record(75e-12 + PERIOD + 30e-12)
    assert run.latency(data, "v(clkout)", 0.7, 5e-9) == pytest.approx(30e-12, abs=0.2e-12)


def test_latency_fails_without_edges():
    data = record(100e-12, silent_until=5e-9)
    with pytest.raises(run.BenchError):
        run.latency(data, "v(clkout)", 0.7, 5e-9)


def test_clkout_running_known_answer():
    data = record(75e-12 + 200e-12, silent_until=2.2e-9)
    first = run.clkout_running(data, 0.7, 5e-9)
    # rising edges cross half the supply at 280 ps + k * 500 ps; the last four before 5 ns start at 3.28 ns
    assert first == pytest.approx(3.280e-9, abs=0.2e-12)


def test_clkout_running_none_when_silent_or_stopped():
    assert run.clkout_running(record(275e-12, silent_until=4.6e-9), 0.7, 5e-9) is None
    data = record(275e-12)
    data["v(clkout)"][data["time"] > 3.9e-9] = 0.0
    assert run.clkout_running(data, 0.7, 5e-9) is None


def test_control_sources_reject_an_unknown_pin():
    with pytest.raises(run.BenchError):
        run.control_sources({"nopin": 1}, 0.7)


def test_control_sources_levels():
    text = run.control_sources({"arm": 1, "b1": 1}, 0.7)
    assert "vc_arm arm_drv 0 0.7\n" in text
    assert "vc_b1 b1_drv 0 0.7\n" in text
    assert "vc_b0 b0_drv 0 0\n" in text


def test_code_levels_of_both_edges():
    levels = run.code_levels((-9, 5))
    assert levels["trs"] == 1 and levels["tfs"] == 0
    assert [levels[f"tr{bit}"] for bit in range(3)] == [1, 0, 0] and levels["tr3"] == 1
    assert [levels[f"tf{bit}"] for bit in range(3)] == [1, 0, 1]


def test_whole_periods():
    assert run.whole_periods(3.0e-9) == pytest.approx(3.0e-9)
    assert run.whole_periods(3.01e-9) == pytest.approx(3.5e-9)


# settling rule
def test_settled_needs_a_still_mean_and_a_narrow_span():
    assert run.is_settled(0.3e-12, 1.5e-12)
    assert run.is_settled(-0.3e-12, 1.5e-12)
    assert not run.is_settled(1.2e-12, 1.5e-12)
    assert not run.is_settled(-1.2e-12, 1.5e-12)
    # the ringing record of the design review: 0.60 ps between the windows, 12.8 ps of span
    assert not run.is_settled(0.60e-12, 12.8e-12)


def test_settled_fails_without_figures():
    with pytest.raises(run.BenchError):
        run.is_settled(float("nan"), 1e-12)
    with pytest.raises(run.BenchError):
        run.is_settled(0.1e-12, -1e-12)


def test_steps_needed_counts_the_freeze_lag():
    # FB 43 ps ahead of a CKI edge looks clear, but its hold opens 43 ps later, at the triangle's turn
    assert run.steps_needed(149.5e-12, 62e-12, 192.7e-12) == 0
    assert run.steps_needed(149.5e-12, 62e-12, 192.7e-12, 42.7e-12) == 1
    # the lag moves the opening later, so an edge just after a CKI edge gets clear of it
    assert run.escape_needed(210e-12, 192.7e-12)
    assert not run.escape_needed(210e-12 + 42.7e-12, 192.7e-12)


# escape check on NEAR
def test_escape_order_adds_steps_then_wraps():
    assert run.escape_order(0) == [0, 1, 2, 3, 4]
    assert run.escape_order(2) == [2, 3, 4, 1, 0]
    assert run.escape_order(4) == [4, 3, 2, 1, 0]


def test_escape_order_refuses_a_count_out_of_range():
    with pytest.raises(BenchError):
        run.escape_order(5)
    with pytest.raises(BenchError):
        run.escape_order(-1)


def test_flag_set_reads_the_level_at_the_time():
    data = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "v(near)": np.array([0.0, 0.1, 0.6, 0.7])}
    assert not run.flag_set(data, "v(near)", 0.7, 1e-9)
    assert run.flag_set(data, "v(near)", 0.7, 2e-9)
    assert not run.flag_set(data, "v(near)", 0.7, 1.04e-9)
    # a printed time a few femtoseconds past the last sample
    assert run.flag_set(data, "v(near)", 0.7, 3e-9 + 5e-15)
    with pytest.raises(BenchError):
        run.flag_set(data, "v(near)", 0.7, 5e-9)
    with pytest.raises(BenchError):
        run.flag_set(data, "v(near)", 0.7, -1e-9)


# mid-level change from cycle to cycle
def triangles(t, drifts):
    phase = (t / run.PERIOD) % 1.0
    wave = 0.35 + 0.1 - 0.4 * np.minimum(phase, 1 - phase)
    return {node: wave + drift * t / run.PERIOD for node, drift in drifts.items()} | {"time": t}


def test_midlevel_step_known_answer():
    t = np.arange(0, 6 * run.PERIOD, 1e-12)
    nodes = ["v(c1)"]
    assert run.midlevel_step(triangles(t, {"v(c1)": 0.0}), t[-1], nodes, 2) == pytest.approx(0.0, abs=2e-5)
    assert run.midlevel_step(triangles(t, {"v(c1)": -2e-3}), t[-1], nodes, 2) == pytest.approx(2e-3, rel=0.02)


def test_midlevel_step_takes_the_worst_node_in_either_order():
    t = np.arange(0, 6 * run.PERIOD, 1e-12)
    data = triangles(t, {"v(c1)": 0.3e-3, "v(c4)": -1.2e-3})
    for nodes in (["v(c1)", "v(c4)"], ["v(c4)", "v(c1)"]):
        assert run.midlevel_step(data, t[-1], nodes, 2) == pytest.approx(1.2e-3, rel=0.02)


def test_midlevel_step_refuses_no_node_or_a_short_run():
    t = np.arange(0, 2 * run.PERIOD, 1e-12)
    data = triangles(t, {"v(c1)": 0.0})
    with pytest.raises(BenchError):
        run.midlevel_step(data, t[-1], [], 2)
    with pytest.raises(ValueError):
        run.midlevel_step(data, t[-1], ["v(c1)"], 2)



# latency walk on SIGN
def walk_plant(untrimmed, step, reversal, lag, first=None):
    """Walk one edge against a plant whose SIGN follows the code lag cycles late

    SIGN is high while the skew, untrimmed plus step per code, lies above the reversal.
    """
    history = [0] * (lag + 1)
    sign = (lambda code: untrimmed + step * code > reversal)
    walk = run.EdgeWalk("rising", sign(0) if first is None else first)
    history.append(walk.code)
    for _ in range(run.WALK_CYCLES):
        if walk.done:
            return walk.code
        walk.read(sign(history[-1 - lag]))
        history.append(walk.code)
    raise AssertionError("the walk did not end")


@pytest.mark.parametrize("lag", [0, 1, 2])
def test_walk_ends_at_the_first_code_that_reads_reversed(lag):
    # 35 ps late, 1.4 ps a code: SIGN reverses at 0.5 ps from code -25 on, at -5 ps from -29 on
    assert walk_plant(35e-12, 1.4e-12, 0.5e-12, lag) == -25
    assert walk_plant(35e-12, 1.4e-12, -5e-12, lag) == -29


def test_walk_needs_sign_within_its_settling_cycles():
    # a code that takes as long as the careful pass waits to reach SIGN is read one step late
    assert walk_plant(35e-12, 1.4e-12, 0.5e-12, run.WALK_SETTLE) == -26


@pytest.mark.parametrize("lag", [0, 2])
def test_walk_goes_up_from_an_early_start(lag):
    # 10 ps early: SIGN reads late from code 8 (+1.2 ps)
    assert walk_plant(-10e-12, 1.4e-12, 0.5e-12, lag) == 8


def test_walk_with_the_step_of_the_other_sign_leaves_the_range():
    with pytest.raises(BenchError):
        walk_plant(35e-12, -1.4e-12, 0.0, 1)


def test_walk_fails_where_sign_reverses_at_code_zero():
    # a first sample that disagrees with every later one: SIGN reversed without a step
    with pytest.raises(BenchError):
        walk_plant(-10e-12, 1.4e-12, -20e-12, 0, first=False)


def test_walk_read_time_is_past_the_given_time_at_its_phase():
    edge = run.deck.EDGE / 2 - run.deck.CLOCK_PHASE + run.WALK_READ * PERIOD
    at = run.walk_read_time(3.0e-9)
    assert at > 3.0e-9 and at - 3.0e-9 <= PERIOD
    assert (at - edge) / PERIOD == pytest.approx(round((at - edge) / PERIOD))
    assert run.walk_read_time(at) == pytest.approx(at + PERIOD)
