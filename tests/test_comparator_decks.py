import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# a behavioural stand-in with a known trip point, for the search alone
STUB = """
.param vcm=0.9
.param vdiff=0
.param vfirst=-20m
.param vdd=1.8
.param MC_MM_SWITCH={switch}
vsupply vdd 0 {{vdd}}
vstrobe clk 0 pulse(0 {{vdd}} 5n 1n 1n 6n 20n)
vinp inp 0 pwl(0 {{vcm+vfirst/2}} 13n {{vcm+vfirst/2}} 14n {{vcm+vdiff/2}})
vinn inn 0 pwl(0 {{vcm-vfirst/2}} 13n {{vcm-vfirst/2}} 14n {{vcm-vdiff/2}})
bq q 0 v = v(inp,inn) > {trip} ? 1.8 : 0
bqb qb 0 v = v(inp,inn) > {trip} ? 0 : 1.8
rq q 0 1k
rqb qb 0 1k
"""


def run(tmp_path, deck, trip, switch=1):
    text = (ROOT / "benches" / deck).read_text()
    text = text.replace(".include $ROOT/benches/comparator_fixture.spice", STUB.format(trip=trip, switch=switch))
    path = tmp_path / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@needs_ngspice
@pytest.mark.parametrize("deck", ["comparator.sp", "comparator_offset.sp"])
@pytest.mark.parametrize("trip", [1.234e-3, -2.5e-3])
def test_a_mismatch_sample_finds_the_trip_point_and_nothing_else(tmp_path, deck, trip):
    figures = run(tmp_path, deck, trip)
    assert figures["offset_mv"] == pytest.approx(trip * 1e3, abs=0.006)
    assert "glitch_v" not in figures and "hysteresis_uv" not in figures


def test_the_searches_reach_their_resolution():
    for deck, nominal, sample in (("comparator.sp", 18, 12), ("comparator_offset.sp", None, 12)):
        text = (ROOT / "benches" / deck).read_text()
        found = [int(n) for pair in re.findall(r"halvings = (\d+)|count < (\d+)", text) for n in pair if n]
        assert found == [n for n in (nominal, sample) if n]
        assert nominal is None or 40e-3 / 2 ** nominal < 0.2e-6
        assert 40e-3 / 2 ** sample < 10e-6
        stops = {float(stop) for stop in re.findall(r"^\s*tran 20p (\d+)n$", text, re.M)}
        read = float(re.search(r"qend find v\(q\) at=(\d+)n", text).group(1))
        assert stops and all(stop > read for stop in stops)
