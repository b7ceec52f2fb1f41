import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core  # noqa: E402
from arapipecal import measure  # noqa: E402

VDD = 1.8
IDEAL = {"gain": 1.9, "dac_step": 0.54, "offset": 0.0, "k": 1.0}


def stage(gain=1.9, dac=0.54, offset=0.0):
    return {"gain": gain, "dac_step": dac, "offset": offset, "k": gain - dac / core.VREF}


def convert(x, chain):
    """Bits of an ideal chain of stages for an input in volts."""
    bits = []
    residue = x
    for params in chain:
        bit = 1 if residue > 0 else -1
        bits.append(bit)
        residue = params["gain"] * residue - bit * params["dac_step"] + params["offset"]
    return bits


def traces_from(decisions, halves):
    """Bit traces of the twelve outputs, each bit held from the end of its sampling half."""
    times = core.half_start(np.arange(0, halves + 2, 0.125))
    traces = [np.zeros_like(times) for _ in core.TRACES]
    for (trace, half), bit in decisions.items():
        window = (times >= core.half_start(half + 1)) & (times < core.half_start(half + 2))
        traces[trace][window] = VDD if bit > 0 else 0.0
    return times, traces


def synthetic_run(schedule, params, inputs, ring_chain=None):
    """Decisions of every stage on the halves that the schedule reads, from an ideal conversion."""
    decisions = {}
    for sample, x in inputs.items():
        path = schedule.path(sample)
        bits = convert(x, [params[role] for _, _, role in path])
        for (trace, half, _), bit in zip(path, bits):
            decisions[(trace, half)] = bit
    return decisions


def test_plain_path_reads_each_stage_half_a_period_later():
    path = core.Schedule(VDD).path(5)
    assert [half for _, half, _ in path] == list(range(10, 20))
    assert [trace for trace, _, _ in path] == list(range(10))


def test_removal_path_of_stage_3_by_hand():
    schedule = core.Schedule(VDD).remove(3, 6, 11)
    handed = schedule.path(6)
    assert [(t, h) for t, h, _ in handed] == [(0, 12), (1, 13), (2, 14), (10, 15), (11, 16), (10, 17),
                                              (11, 18), (10, 19), (11, 20), (10, 21)]
    assert [role for _, _, role in handed][3:5] == ["a", "b"]
    out = schedule.path(7)
    assert [(t, h) for t, h, _ in out] == [(0, 14), (1, 15), (3, 16), (4, 17), (5, 18), (6, 19), (7, 20),
                                           (8, 21), (9, 22)]
    assert [h for _, h, _ in schedule.path(12)] == list(range(24, 34))
    assert [h for _, h, _ in schedule.path(11)][2] == 24


def test_ring_parity_follows_the_removed_stage():
    odd = core.Schedule(VDD).remove(3, 6, 11)
    even = core.Schedule(VDD).remove(4, 6, 11)
    assert odd.controls()["ringpar"].startswith(f"pwl(0 {VDD:g}")
    assert even.controls().get("ringpar", "pwl(0 0)") == "pwl(0 0)"
    assert odd.spare_sampling("a", 15) and not odd.spare_sampling("b", 15)
    assert even.spare_sampling("a", 16) and not even.spare_sampling("a", 15)


def test_removal_controls_switch_in_the_right_halves():
    controls = core.Schedule(VDD).remove(3, 6, 11).controls()
    rise = core.half_start(14) + core.SWITCH_DELAY
    fall = core.half_start(25) + core.SWITCH_DELAY
    assert controls["rm3"] == f"pwl(0 0 {rise * 1e9:.4f}n 0 {rise * 1e9 + 1:.4f}n {VDD:g} " \
        f"{fall * 1e9:.4f}n {VDD:g} {fall * 1e9 + 1:.4f}n 0)"
    tap_fall = core.half_start(16) + core.SWITCH_DELAY
    assert controls["tap3"] == controls["ringld"]
    assert f"{tap_fall * 1e9:.4f}n {VDD:g}" in controls["tap3"]
    assert "tap4" not in controls and "rm4" not in controls


@pytest.mark.parametrize("removed", [1, 2, 3, 6, 9, 10])
def test_removal_encoding_on_synthetic_traces(removed):
    schedule = core.Schedule(VDD).remove(removed, 6, 11)
    params = {k: stage(1.9 - 0.01 * k, 0.54 + 0.002 * k, 0.003 * (-1) ** k) for k in range(1, 11)}
    params["a"] = stage(1.87, 0.535, 0.004)
    params["b"] = stage(1.92, 0.548, -0.005)
    rng = np.random.default_rng(11)
    inputs = {n: float(x) for n, x in zip(range(2, 15), rng.uniform(-0.55, 0.55, 13))}
    decisions = synthetic_run(schedule, params, inputs)
    times, traces = traces_from(decisions, 2 * 20)
    table = core.bit_table(times, traces, 2 * 20 - 1, VDD / 2)
    for n, x in inputs.items():
        estimate = core.encode(table, schedule.path(n), params) * core.VREF
        bits = len(schedule.path(n))
        assert abs(estimate - x) < 2 * core.VREF * 1.0 / 1.9 ** (bits - 1), (n, estimate, x)


def test_ring_bits_in_swapped_order_are_caught():
    schedule = core.Schedule(VDD).remove(3, 6, 11)
    params = {k: stage() for k in range(1, 11)}
    params["a"] = stage()
    params["b"] = stage()
    x = 0.1234
    decisions = synthetic_run(schedule, params, {6: x})
    times, traces = traces_from(decisions, 40)
    table = core.bit_table(times, traces, 39, VDD / 2)
    good = core.encode(table, schedule.path(6), params) * core.VREF
    swapped = [(t ^ 1 if t >= 10 else t, h, r) for t, h, r in schedule.path(6)]
    late = [(t, h + 1 if t >= 10 else h, r) for t, h, r in schedule.path(6)]
    assert abs(good - x) < 0.6e-3
    assert abs(core.encode(table, swapped, params) * core.VREF - x) > 5e-3
    assert abs(core.encode(table, late, params) * core.VREF - x) > 5e-3


def test_nonzero_offsets_enter_the_code_with_their_sign():
    schedule = core.Schedule(VDD)
    params = {k: stage() for k in range(1, 11)}
    params[1] = stage(offset=0.010)
    x = 0.2
    decisions = synthetic_run(schedule, params, {4: x})
    times, traces = traces_from(decisions, 30)
    table = core.bit_table(times, traces, 29, VDD / 2)
    right = core.encode(table, schedule.path(4), params) * core.VREF
    assert abs(right - x) < 1e-3
    params[1] = stage(offset=-0.010)
    assert abs(core.encode(table, schedule.path(4), params) * core.VREF - x) > 5e-3


def test_calibration_cases_take_the_ring_in_turn():
    schedule = core.Schedule(VDD).remove(2, 6, 80).measure(averages=2)
    loads = [load for *_, load in schedule.conversions]
    assert loads == [14 + 16 * i for i in range(1, 9)]
    assert all(load % 2 == 0 for load in loads)
    assert [case[1:3] for case in schedule.conversions[::2]] == [("zero", 1), ("zero", 0), ("ref", 1), ("ref", 0)]
    controls = schedule.controls()
    assert {"zero2", "ref2", "frc2", "fval2", "tap2", "ringld"} <= set(controls)
    assert [h for *_, h, _ in schedule.conversion_path(30)][:3] == [30, 31, 32]
    assert [t for t, *_ in schedule.conversion_path(30)][:3] == [10, 11, 10]


def test_cases_that_outlast_the_removal_fail():
    with pytest.raises(core.ScheduleError):
        core.Schedule(VDD).remove(3, 6, 11).measure(averages=2)


def test_spare_cases_follow_the_parity_and_keep_off_the_ring():
    schedule = core.Schedule(VDD).remove(3, 6, 11)
    schedule.spare_cases(22)
    a_reads = [t for spare, *_, t in schedule.probes if spare == "a"]
    b_reads = [t for spare, *_, t in schedule.probes if spare == "b"]
    assert a_reads[0] == pytest.approx(core.half_start(23 + 8 + 2) - 2e-9)
    assert b_reads[0] == pytest.approx(core.half_start(22 + 8 + 2) - 2e-9)
    assert len(a_reads) == len(b_reads) == 4
    with pytest.raises(core.ScheduleError):
        core.Schedule(VDD).remove(3, 6, 11).spare_cases(18)


def test_measured_stage_needs_a_removal_and_a_real_stage():
    with pytest.raises(core.ScheduleError):
        core.Schedule(VDD).measure()
    with pytest.raises(core.ScheduleError):
        core.Schedule(VDD).remove(11, 6, 11)
    with pytest.raises(core.ScheduleError):
        core.Schedule(VDD).remove(3, 6, 6)


def test_bit_table_fails_on_a_short_or_garbled_record():
    times, traces = traces_from({(0, 3): 1}, 10)
    with pytest.raises(measure.MeasureError):
        core.bit_table(times, traces, 40, VDD / 2)
    traces[2][5] = np.nan
    with pytest.raises(measure.MeasureError):
        core.bit_table(times, traces, 9, VDD / 2)


def test_probed_spare_params_need_every_case(tmp_path):
    times = np.linspace(0, 3e-6, 301)
    columns = []
    for _ in range(4):
        columns += [times, np.full_like(times, 0.9)]
    np.savetxt(tmp_path / "spares.txt", np.column_stack(columns))
    with pytest.raises(measure.MeasureError):
        core.probed_params(tmp_path / "spares.txt", [("a", "zero", 1, 1e-6)])
