import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arapipecal import ngspice

ROOT = Path(__file__).resolve().parent.parent
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
BREAKS = ("vtp", "vtn", "itp", "itn", "icp", "icn", "ckcm", "ckp", "ckn")

# A two-pole differential loop and a two-pole common-mode loop with a known return ratio each,
# behind an output resistance so that voltage injection alone would misread them.
LOOP = dict(a1=100.0, f1=10e3, a2=100.0, f2=100e6, rf=10e3, rs=10e3, ro=1e3,
            c1=80.0, q1=100e3, c2=10.0, q2=60e6)


def toy_ota(name):
    r, s = 1e3, LOOP
    return "\n".join([
        f".subckt {name} inp inn outp outn vcm phs pha ib vdd vss",
        f"g1 0 a inp inn {s['a1'] / r}",
        f"r1 a 0 {r}",
        f"c1 a 0 {1 / (2 * np.pi * r * s['f1'])}",
        f"g2 0 b a 0 {s['a2'] / r}",
        f"r2 b 0 {r}",
        f"c2 b 0 {1 / (2 * np.pi * r * s['f2'])}",
        "bsense sense 0 v = (v(outp) + v(outn))/2 - v(vcm)",
        "rsense sense cmfb 1k",
        f"g3 0 c 0 cmfb {s['c1'] / r}",
        f"r3 c 0 {r}",
        f"c3 c 0 {1 / (2 * np.pi * r * s['q1'])}",
        f"g4 0 d c 0 {s['c2'] / r}",
        f"r4 d 0 {r}",
        f"c4 d 0 {1 / (2 * np.pi * r * s['q2'])}",
        "bp op 0 v = v(vcm) + v(d) + 0.5*v(b)",
        "bn on 0 v = v(vcm) + v(d) - 0.5*v(b)",
        f"rop op outp {s['ro']}",
        f"ron on outn {s['ro']}",
        "rsupply vdd vss 10k",
        ".ends",
    ])


def margin(gain, first, second):
    """Crossover and phase margin of gain / ((1 + jf/first)(1 + jf/second))."""
    frequencies = np.logspace(3, 11, 200001)
    magnitude = gain / np.sqrt((1 + (frequencies / first) ** 2) * (1 + (frequencies / second) ** 2))
    crossover = frequencies[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def known_margins():
    s = LOOP
    load = s["rf"] + s["rs"]
    divider = load / (load + s["ro"])
    differential = margin(s["a1"] * s["a2"] * s["rs"] / load * divider, s["f1"], s["f2"])
    common = margin(s["c1"] * s["c2"] * divider, s["q1"], s["q2"])
    return differential, common


def bench_parts(deck, suffix):
    text = (ROOT / deck).read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert control, f"{deck} has no control block"
    pattern = re.compile(rf"^({'|'.join(BREAKS)}){suffix}\s")
    breaks = [line for line in text.splitlines() if pattern.match(line)]
    return control.group(0), breaks


def toy_deck(control, breaks, suffix, cell):
    s = LOOP
    lines = [
        "two-pole loops measured with the bench's own lines",
        ".param vdd=1.8",
        toy_ota(cell),
        "vvcm vcm 0 0.9",
        "vswing swing 0 0",
        "vonly only 0 {offset_only}",
        ".param offset_only=0",
        f"vdd{suffix} vdd{suffix} 0 {{vdd}}",
        f"xota{suffix} sump{suffix} sumn{suffix} xp{suffix} xn{suffix} vcm 0 0 0 vdd{suffix} 0 {cell}",
        f"rfp yp{suffix} sumn{suffix} {s['rf']}",
        f"rfn yn{suffix} sump{suffix} {s['rf']}",
        f"rsp sumn{suffix} vcm {s['rs']}",
        f"rsn sump{suffix} vcm {s['rs']}",
    ] + breaks + [control, ".end", ""]
    return "\n".join(lines)


def test_ota_bench_reads_known_margins(tmp_path):
    control, breaks = bench_parts("benches/ota.sp", "_s1")
    assert len(breaks) == len(BREAKS)
    cases = "set cases = ( s1 s2 unit last )"
    assert cases in control
    deck = toy_deck(control.replace(cases, "set cases = ( s1 )"), breaks, "_s1", "ota_s1")
    figures = ngspice.finish(ngspice.start("ota_loop", deck, tmp_path))
    differential, common = known_margins()
    assert 55 < differential < 75 and 35 < common < 60
    assert figures["phase_margin_s1_deg"] == pytest.approx(differential, abs=1.0)
    assert figures["cm_phase_margin_s1_deg"] == pytest.approx(common, abs=1.0)
    assert figures["feedback_factor_s1"] == pytest.approx(0.5, abs=1e-3)
    # with the injection holding the output, the reading is the open-circuit gain less ro/(rl beta)
    assert figures["gain_s1_db"] == pytest.approx(20 * np.log10(1e4 - 0.1), abs=0.01)
    assert figures["offset_s1_mv"] == pytest.approx(0, abs=1e-6)


def test_ota_bench_stops_after_the_operating_point_for_offsets(tmp_path):
    control, breaks = bench_parts("benches/ota.sp", "_s1")
    control = control.replace("set cases = ( s1 s2 unit last )", "set cases = ( s1 )")
    deck = toy_deck(control, breaks, "_s1", "ota_s1").replace(".param offset_only=0", ".param offset_only=1")
    figures = ngspice.finish(ngspice.start("offset_only", deck, tmp_path))
    assert figures["offset_s1_mv"] == pytest.approx(0, abs=1e-6)
    assert "phase_margin_s1_deg" not in figures


def test_ota_s1_bench_reads_a_known_margin(tmp_path):
    control, breaks = bench_parts("benches/ota_s1.sp", "")
    assert {line.split()[0] for line in breaks} == {"vtp", "vtn", "itp", "itn", "ckp", "ckn"}
    deck = toy_deck(control, breaks, "", "ota_s1").replace("vdd 0 {vdd}", "vdd 0 {vdd}\nvnone none 0 0")
    figures = ngspice.finish(ngspice.start("ota_s1_loop", deck, tmp_path))
    differential, _ = known_margins()
    assert figures["phase_margin_deg"] == pytest.approx(differential, abs=1.0)


@pytest.mark.parametrize("line, slip, figure", [
    ("let loop_{$c} = (tv*ti - 1)/(tv + ti + 2)", "let loop_{$c} = tv", "phase_margin_s1_deg"),
    ("let tv = -vx/vy", "let tv = vx/vy", "phase_margin_s1_deg"),
    ("let cm_{$c} = zcmdead/zcm - 1", "let cm_{$c} = zcmdead/zcm", "cm_phase_margin_s1_deg"),
])
def test_a_margin_formula_slip_is_seen(tmp_path, line, slip, figure):
    control, breaks = bench_parts("benches/ota.sp", "_s1")
    control = control.replace("set cases = ( s1 s2 unit last )", "set cases = ( s1 )")
    slipped = control.replace(line, slip)
    assert slipped != control
    deck = toy_deck(slipped, breaks, "_s1", "ota_s1")
    try:
        figures = ngspice.finish(ngspice.start("slip", deck, tmp_path))
    except ngspice.SimulationError:
        return
    known = dict(zip(("phase_margin_s1_deg", "cm_phase_margin_s1_deg"), known_margins()))
    assert abs(figures[figure] - known[figure]) > 1.0
