import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from arapipecal.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load_frontend():
    spec = importlib.util.spec_from_file_location("frontend_post", ROOT / "benches/frontend.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def held_log(count, skip=None):
    return "".join(f"held {k} {0.1 * np.sin(k):.6g} {0.1 * np.cos(k):.6g}\n"
                   for k in range(count) if k != skip)


def test_frontend_reads_every_held_sample():
    frontend = load_frontend()
    first, second = frontend.held_samples(held_log(frontend.SAMPLES))
    assert len(first) == len(second) == frontend.SAMPLES
    assert first[5] == pytest.approx(0.1 * np.sin(5), rel=1e-5)
    assert second[5] == pytest.approx(0.1 * np.cos(5), rel=1e-5)


def test_frontend_fails_on_a_short_or_garbled_log():
    frontend = load_frontend()
    with pytest.raises(MeasureError):
        frontend.held_samples(held_log(frontend.SAMPLES - 1))
    with pytest.raises(MeasureError):
        frontend.held_samples(held_log(frontend.SAMPLES, skip=7))
    with pytest.raises(MeasureError):
        frontend.held_samples("")
    garbled = held_log(frontend.SAMPLES).replace("held 9 ", "held 9 x")
    with pytest.raises(MeasureError):
        frontend.held_samples(garbled)


def test_frontend_deck_and_post_agree_on_the_record():
    frontend = load_frontend()
    deck = (ROOT / "benches/frontend.sp").read_text()
    fin = float(re.search(r"^\.param fin=([\d.]+)meg", deck, re.M).group(1)) * 1e6
    assert fin == pytest.approx(frontend.SIGNAL_BIN / frontend.SAMPLES * frontend.SAMPLE_RATE, rel=1e-9)
    crossing = float(re.search(r"^let crossing = 1 / \(2 \* ([\d.e]+)\)", deck, re.M).group(1))
    assert crossing == pytest.approx(fin, rel=1e-9)
    samples = int(re.search(r"^let samples = (\d+)$", deck, re.M).group(1))
    warmup = int(re.search(r"^let warmup = (\d+)$", deck, re.M).group(1))
    assert samples == frontend.SAMPLES
    stop = float(re.search(r"^tran 2n ([\d.]+)u$", deck, re.M).group(1)) * 1e-6
    last_read = (warmup + samples - 1) * 100e-9 + 108e-9
    assert last_read < stop < last_read + 100e-9
    grid = float(re.search(r"grid=(\d+)n", deck).group(1)) * 1e-9
    assert grid == pytest.approx(warmup * 100e-9)
