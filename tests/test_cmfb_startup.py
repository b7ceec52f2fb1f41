import importlib.util
from pathlib import Path

import numpy as np
import pytest

from arapipecal import ngspice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cmfb_startup", ROOT / "benches/cmfb_startup.py")
cmfb_startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmfb_startup)

VDD = 1.8
PERIOD = 100e-9


def traces(errors_mv, reset_fall=700e-9, stop=1300e-9):
    """rst falling at reset_fall, p2 high in the second half of each period, and a common mode
    that holds errors_mv[k] over the k-th amplify phase after rst falls."""
    times = np.arange(0, stop, 0.5e-9)
    reset = np.where(times < reset_fall, VDD, 0.0)
    phase = np.where((times % PERIOD) >= PERIOD / 2, VDD, 0.0)
    common = np.full_like(times, 500.0)
    for k, error in enumerate(errors_mv):
        start = reset_fall + PERIOD / 2 + k * PERIOD
        common[(times >= start) & (times < start + PERIOD / 2)] = error
    return times, reset, phase, common


def test_settles_at_the_first_read_within_tolerance():
    times, reset, phase, common = traces([80, 30, -12, 4, -3, 2])
    settle, errors = cmfb_startup.settle_time(times, reset, phase, common, VDD)
    assert settle == pytest.approx(PERIOD / 2 + 3 * PERIOD + 40e-9, abs=1e-9)
    assert errors[0] == pytest.approx(80)
    assert errors[2] == pytest.approx(12)


def test_a_later_excursion_moves_the_time_on():
    times, reset, phase, common = traces([3, 4, -15, 2, 1, 1])
    settle, _ = cmfb_startup.settle_time(times, reset, phase, common, VDD)
    assert settle == pytest.approx(PERIOD / 2 + 3 * PERIOD + 40e-9, abs=1e-9)


def test_settled_from_the_first_read():
    times, reset, phase, common = traces([9, -9, 1, 1, 1, 1])
    settle, _ = cmfb_startup.settle_time(times, reset, phase, common, VDD)
    assert settle == pytest.approx(PERIOD / 2 + 40e-9, abs=1e-9)


def test_reads_before_rst_falls_are_ignored():
    times, reset, phase, common = traces([1, 1, 1, 1, 1, 1])
    settle, errors = cmfb_startup.settle_time(times, reset, phase, common, VDD)
    assert len(errors) == 6
    assert settle < PERIOD


def test_still_off_at_the_end_fails():
    times, reset, phase, common = traces([50, 40, 30, 20, 15, 11])
    with pytest.raises(ngspice.SimulationError):
        cmfb_startup.settle_time(times, reset, phase, common, VDD)


def test_rst_that_never_falls_fails():
    times, reset, phase, common = traces([1] * 6)
    with pytest.raises(ngspice.SimulationError):
        cmfb_startup.settle_time(times, np.full_like(times, VDD), phase, common, VDD)


def test_garbled_traces_fail():
    times, reset, phase, common = traces([1] * 6)
    common[100] = np.nan
    with pytest.raises(ngspice.SimulationError):
        cmfb_startup.settle_time(times, reset, phase, common, VDD)
    with pytest.raises(ngspice.SimulationError):
        cmfb_startup.settle_time(times[:-1], reset, phase, common, VDD)


def test_preset_still_on_at_a_read_fails():
    times, reset, phase, common = traces([1] * 6)
    preset = np.where(times < 900e-9, VDD, 0.0)
    with pytest.raises(ngspice.SimulationError):
        cmfb_startup.settle_time(times, reset, phase, common, VDD, preset)
    released = np.where(times < 720e-9, VDD, 0.0)
    settle, _ = cmfb_startup.settle_time(times, reset, phase, common, VDD, released)
    assert settle == pytest.approx(PERIOD / 2 + 40e-9, abs=1e-9)


def test_the_clock_runs_two_periods_before_rst_falls_and_three_reads_follow():
    falls = [cmfb_startup.CLOCK_NS + 50 + 100 * k for k in range(40)]
    assert sum(edge < cmfb_startup.RESET_NS for edge in falls) >= 2
    reads = [edge + 2 + cmfb_startup.READ_DELAY_NS for edge in falls if edge > cmfb_startup.RESET_NS]
    assert sum(read < cmfb_startup.STOP_NS for read in reads) == 3
    assert cmfb_startup.MAX_STEP_NS <= 5
