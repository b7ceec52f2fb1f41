import numpy as np
import pytest

from arapipecal.measure import (MeasureError, align_bits, encode, sfdr_db, sndr_db,
                                stage_params, weights)

N = 32
SIGNAL_BIN = 13


def two_tone(signal, spur, spur_bin=5):
    n = np.arange(N)
    return (signal * np.sin(2 * np.pi * SIGNAL_BIN * n / N)
            + spur * np.sin(2 * np.pi * spur_bin * n / N + 0.3))


def test_sndr_of_a_known_tone_pair():
    assert sndr_db(two_tone(1.0, 0.01), SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(two_tone(1.0, 0.02), SIGNAL_BIN) == pytest.approx(33.98, abs=0.01)


def test_sndr_ignores_dc():
    assert sndr_db(two_tone(1.0, 0.01) + 0.3, SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    n = np.arange(N)
    small = 0.001 * np.sin(2 * np.pi * 3 * n / N)
    large = 0.01 * np.sin(2 * np.pi * 7 * n / N)
    tone = np.sin(2 * np.pi * SIGNAL_BIN * n / N)
    assert sfdr_db(tone + small + large, SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)
    swapped = 0.01 * np.sin(2 * np.pi * 3 * n / N) + 0.001 * np.sin(2 * np.pi * 7 * n / N)
    assert sfdr_db(tone + swapped, SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)


def test_quantised_sine_near_ideal():
    n = np.arange(N)
    x = 0.891 * np.sin(2 * np.pi * SIGNAL_BIN * n / N)
    ten_bits = np.round(x * 512) / 512
    assert 50 < sndr_db(ten_bits, SIGNAL_BIN) < 70


def test_stage_params_recover_a_known_stage():
    vref, gain, dac_step, offset = 0.6, 1.9, 0.54, 0.004
    k = gain - dac_step / vref
    r0p, r0m = -dac_step + offset, dac_step + offset
    rrp, rrm = k * vref - dac_step + offset, -k * vref + dac_step + offset
    params = stage_params(r0p, r0m, rrp, rrm, vref)
    assert params["gain"] == pytest.approx(gain, abs=1e-9)
    assert params["dac_step"] == pytest.approx(dac_step, abs=1e-9)
    assert params["offset"] == pytest.approx(offset, abs=1e-9)


def test_stage_params_catch_a_swapped_bit():
    vref, dac_step = 0.6, 0.54
    k = 1.9 - dac_step / vref
    with pytest.raises(MeasureError):
        stage_params(dac_step, -dac_step, k * vref + dac_step, -k * vref - dac_step, vref)


def test_weights_of_an_ideal_pipeline():
    stage = {"gain": 1.9, "dac_step": 0.54, "offset": 0.0}
    weight, offset_term = weights([stage] * 3, 0.6)
    assert weight == pytest.approx([0.9 / 1.9, 0.9 / 1.9 ** 2, 0.9 / 1.9 ** 3])
    assert offset_term == 0.0


def ideal_pipeline_bits(x, stages=10, gain=1.9, dac=0.9):
    bits = []
    for value in x:
        row = []
        for _ in range(stages):
            s = 1 if value > 0 else -1
            row.append(s)
            value = gain * value - s * dac
        bits.append(row)
    return np.array(bits)


def test_encode_reconstructs_an_ideal_pipeline():
    n = np.arange(N)
    x = 0.891 * np.sin(2 * np.pi * SIGNAL_BIN * n / N)
    bits = ideal_pipeline_bits(x)
    weight, _ = weights([{"gain": 1.9, "dac_step": 0.54, "offset": 0.0}] * 10, 0.6)
    estimate = encode(bits, weight)
    assert np.max(np.abs(estimate - x)) < 1.0 / 1.9 ** 10 * 1.01
    assert sndr_db(estimate, SIGNAL_BIN) > 50
    assert sndr_db(encode(bits[:, ::-1], weight), SIGNAL_BIN) < 20
    assert sndr_db(encode(-bits, weight), SIGNAL_BIN) == pytest.approx(sndr_db(estimate, SIGNAL_BIN))
    assert np.allclose(encode(-bits, weight), -estimate)


def staircase_traces(bits, period, first_strobe, vdd=1.8):
    samples, stages = bits.shape
    times = np.linspace(0, first_strobe + (samples + stages) * period, 20001)
    traces = []
    for stage in range(stages):
        strobe = first_strobe + stage * period / 2
        index = np.floor((times - strobe) / period).astype(int)
        valid = (index >= 0) & (index < samples)
        level = np.zeros_like(times)
        level[valid] = np.where(bits[index[valid], stage] > 0, vdd, 0.0)
        traces.append(level)
    return times, traces


def test_align_reads_each_stage_half_a_period_later():
    rng = np.random.default_rng(7)
    bits = rng.choice([-1, 1], size=(12, 4))
    times, traces = staircase_traces(bits, 100e-9, 30e-9)
    assert np.array_equal(align_bits(times, traces, 30e-9, 100e-9, 12, 0.9), bits)
    later = align_bits(times, traces, 30e-9 + 100e-9, 100e-9, 11, 0.9)
    assert np.array_equal(later, bits[1:])
    early = align_bits(times, traces, 30e-9 + 100e-9 - 50e-9, 100e-9, 11, 0.9)
    assert not np.array_equal(early, bits[1:])


def test_align_fails_on_a_short_or_garbled_record():
    bits = np.ones((4, 2), dtype=int)
    times, traces = staircase_traces(bits, 100e-9, 30e-9)
    with pytest.raises(MeasureError):
        align_bits(times, traces, 30e-9, 100e-9, 40, 0.9)
    traces[1][100] = np.nan
    with pytest.raises(MeasureError):
        align_bits(times, traces, 30e-9, 100e-9, 4, 0.9)
    with pytest.raises(MeasureError):
        align_bits(times[:-1], traces, 30e-9, 100e-9, 4, 0.9)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        sndr_db([], SIGNAL_BIN)
    with pytest.raises(MeasureError):
        sndr_db(np.full(N, np.nan), SIGNAL_BIN)
    with pytest.raises(MeasureError):
        sndr_db(two_tone(1, 0.01), 16)
    with pytest.raises(MeasureError):
        stage_params(0.5, float("nan"), 0.1, 0.1, 0.6)
    with pytest.raises(MeasureError):
        encode(np.zeros((4, 3)), np.ones(3))
    with pytest.raises(MeasureError):
        encode(np.ones((4, 2)), np.ones(3))
