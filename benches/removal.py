import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from arapipecal import measure, ngspice  # noqa: E402
from pipeline import CLOCK_DELAY, LATENCY, PERIOD, VREF, WARMUP, core_deck  # noqa: E402

REMOVED = 3
HANDED_OVER = WARMUP + 4
RETURNED_AFTER = HANDED_OVER + 5
LAST_SAMPLE = RETURNED_AFTER + 3
RING_BITS = 10 - REMOVED
LSB = 2.0 / 2 ** 9


def half_start(half):
    return CLOCK_DELAY + half * PERIOD / 2


def strobe_read(half):
    """A stage that samples in this half period strobes at its end; read a quarter period later."""
    return half_start(half + 1) + PERIOD / 4


def pulse(vdd, rise, fall):
    return (f"pwl(0 0 {rise * 1e9:.3f}n 0 {rise * 1e9 + 1:.3f}n {vdd} "
            f"{fall * 1e9:.3f}n {vdd} {fall * 1e9 + 1:.3f}n 0)")


def controls(vdd):
    """Stage 3 leaves at a boundary of stage 4's amplify phase, and the ring takes its last residue."""
    m, q = HANDED_OVER, RETURNED_AFTER
    return {
        f"rm{REMOVED}": pulse(vdd, half_start(2 * m + 2) + 10e-9, half_start(2 * q + 3) + 10e-9),
        f"tap{REMOVED}": pulse(vdd, half_start(2 * m + 2) + 10e-9, half_start(2 * m + 4) + 10e-9),
        "ringld": pulse(vdd, half_start(2 * m + 2) + 10e-9, half_start(2 * m + 4) + 10e-9),
        "ringpar": f"pwl(0 {vdd})",
    }


def sampling_half(sample, stage, removed_path):
    """Half period in which a stage samples a sample: one earlier behind a removed stage."""
    return 2 * sample + stage - (2 if removed_path and stage > REMOVED else 1)


def encode_run(times, traces, stages, unit, removal, vdd):
    codes = []
    for sample in range(WARMUP, LAST_SAMPLE + 1):
        removed_path = removal and HANDED_OVER < sample <= RETURNED_AFTER
        handed = removal and sample == HANDED_OVER
        path = [k for k in range(1, 11) if not (removed_path and k == REMOVED)]
        if handed:
            path = list(range(1, REMOVED + 1))
        bits = [measure.read_bit(times, traces[k - 1], [strobe_read(sampling_half(sample, k, removed_path))],
                                 vdd / 2, f"bit of stage {k}")[0] for k in path]
        params = [stages[k - 1] for k in path]
        if handed:
            for j in range(RING_BITS):
                spare = traces[10 + j % 2]
                bits.append(measure.read_bit(times, spare, [strobe_read(2 * sample + REMOVED + j)],
                                             vdd / 2, "bit of spare A" if j % 2 == 0 else "bit of spare B")[0])
                params.append(unit)
        weight, offset_term = measure.weights(params, VREF)
        codes.append(float(measure.encode(np.array([bits]), weight, offset_term)[0]))
    return np.array(codes)


def removal_deck(env):
    periods = LAST_SAMPLE + LATENCY + 1
    return core_deck(env, "arapipecal stage 3 out and back", periods, controls(env["vdd"]))


def report(reference_bits, removal_bits, stages, unit, vdd, folder):
    """Codes of the removal run against the ten-stage codes of the reference, sample by sample."""
    ten = encode_run(*ngspice.read_wrdata(reference_bits, 12), stages, unit, False, vdd)
    moved = encode_run(*ngspice.read_wrdata(removal_bits, 12), stages, unit, True, vdd)
    error = np.abs(moved - ten) / LSB
    nearest = [int(np.argmin(np.abs(ten - code))) for code in moved]
    misplaced = sum(1 for index, near in enumerate(nearest) if near != index)
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(WARMUP, LAST_SAMPLE + 1), ten, moved, error]),
               fmt="%.6g", header="sample ten_stage removal error_lsb")
    print(f"removal_code_error_lsb = {error.max():.3f}")
    print(f"removal_handed_over_error_lsb = {error[HANDED_OVER - WARMUP]:.3f}")
    print(f"removal_nine_stage_error_lsb = {error[HANDED_OVER - WARMUP + 1:RETURNED_AFTER - WARMUP + 1].max():.3f}")
    print(f"removal_misplaced_samples = {misplaced}")
