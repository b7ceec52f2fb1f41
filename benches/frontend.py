import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from arapipecal import measure  # noqa: E402

SIGNAL_BIN = 23
SAMPLES = 48
SAMPLE_RATE = 10e6


def held_samples(log):
    first, second = {}, {}
    for line in log.splitlines():
        match = re.match(r"held\s+(\d+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            index = int(match.group(1))
            try:
                first[index] = float(match.group(2))
                second[index] = float(match.group(3))
            except ValueError:
                raise measure.MeasureError(f"unreadable held sample: {line}") from None
    if sorted(first) != list(range(SAMPLES)):
        raise measure.MeasureError(f"the log holds {len(first)} of {SAMPLES} samples")
    return [first[k] for k in range(SAMPLES)], [second[k] for k in range(SAMPLES)]


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    stage1, stage2 = held_samples(log)
    frequency = SIGNAL_BIN / SAMPLES * SAMPLE_RATE
    skew = measure.sampling_skew(stage1, stage2, SIGNAL_BIN, frequency)
    print(f"stage 2 samples {skew * 1e9:.4f} ns after stage 1")
    print(f"skew_ns = {abs(skew) * 1e9:.4f}")
    print(f"hd3_s1_dbc = {measure.harmonic_dbc(stage1, SIGNAL_BIN, 3):.2f}")
    print(f"hd3_s2_dbc = {measure.harmonic_dbc(stage2, SIGNAL_BIN, 3):.2f}")
    print(f"hd2_s1_dbc = {measure.harmonic_dbc(stage1, SIGNAL_BIN, 2):.2f}")
    print(f"hd2_s2_dbc = {measure.harmonic_dbc(stage2, SIGNAL_BIN, 2):.2f}")
    print(f"amplitude_ratio = {measure.tone_amplitude(stage2, SIGNAL_BIN) / measure.tone_amplitude(stage1, SIGNAL_BIN):.5f}")


if __name__ == "__main__":
    main()
