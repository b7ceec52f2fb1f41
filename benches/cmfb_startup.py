#!/usr/bin/env python3
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from arapipecal import ngspice  # noqa: E402

INCLUDES = [ROOT / "spice/stage.spice"]
KINDS = {"s1": ("stage_s1", "stage_s2"), "s2": ("stage_s2", "stage_unit"), "unit": ("stage_unit", "stage_unit")}
STARTS = ("zero", "supply")
RAMP_NS = 200
RESET_NS = 2000
CLOCK_NS = 1805
STOP_NS = 2310
READ_DELAY_NS = 40
# against a 1 ns step the reads moved by at most 0.5 mV (as with 2 ns), and no start-up time changed
MAX_STEP_NS = 5
TOLERANCE_MV = 10.0

FIXTURE = f"""
* supply ramp from zero, references from the board following it
vsup_src vdd_s 0 pwl(0 0 {RAMP_NS}n {{vdd}})
rsup vdd_s vdd 0.5
vcm_src vcm_s 0 pwl(0 0 {RAMP_NS}n 0.9)
rcm vcm_s vcm 2
vrp_src vrp_s 0 pwl(0 0 {RAMP_NS}n 1.2)
rrp vrp_s vrefp 2
vrn_src vrn_s 0 pwl(0 0 {RAMP_NS}n 0.6)
rrn vrn_s vrefn 2

* rst follows the supply up and is held through the bias start, which at ss_cold takes about
* 1 us for stage 1's OTA to charge its mirror gates from 10 uA
vrst_src rst_s 0 pwl(0 0 {RAMP_NS}n {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + 1}n 0)
rrst rst_s rst 50

* the clock starts two periods before rst falls: while rst is high every stage holds its sampling
* phase anyway
vclk_src clk_s 0 pulse(0 {{vdd}} {CLOCK_NS}n 1n 1n 49n 100n)
rclk clk_s clk 50

* clock and phases with the wire load of the whole core
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
cwire1 p1 0 130f
cwire1e p1e 0 130f
cwire2 p2 0 130f
cwire2e p2e 0 130f
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias

* input near full scale through 50 ohm
vin_p in_ps 0 pwl(0 0 {RAMP_NS}n 1.195)
vin_n in_ns 0 pwl(0 0 {RAMP_NS}n 0.605)
rinp in_ps inp 50
rinn in_ns inn 50
"""


def settle_time(times, reset, phase, common_mv, vdd, preset=None, read_delay=READ_DELAY_NS * 1e-9,
                tolerance=TOLERANCE_MV):
    """Time from rst falling to the first amplify-phase read after which every read stays within tolerance.

    Reads are taken read_delay after each rising edge of the amplify phase that follows rst's fall.
    A CMFB preset still on at a read would hide the loop, so that fails.
    """
    times = np.asarray(times, float)
    traces = [reset, phase, common_mv] + ([] if preset is None else [preset])
    traces = [np.asarray(trace, float) for trace in traces]
    reset, phase, common_mv = traces[:3]
    if any(len(trace) != len(times) for trace in traces) or len(times) < 2:
        raise ngspice.SimulationError("start-up traces differ in length or are empty")
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise ngspice.SimulationError("start-up traces hold a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise ngspice.SimulationError("start-up time is not increasing")
    half = vdd / 2
    falls = np.nonzero((reset[:-1] >= half) & (reset[1:] < half))[0]
    if len(falls) == 0:
        raise ngspice.SimulationError("rst never falls")
    k = falls[-1]
    reset_fall = times[k] + (half - reset[k]) * (times[k + 1] - times[k]) / (reset[k + 1] - reset[k])
    rises = np.nonzero((phase[:-1] < half) & (phase[1:] >= half))[0]
    edges = [times[i] + (half - phase[i]) * (times[i + 1] - times[i]) / (phase[i + 1] - phase[i]) for i in rises]
    reads = [edge + read_delay for edge in edges if edge > reset_fall and edge + read_delay <= times[-1]]
    if len(reads) < 2:
        raise ngspice.SimulationError("fewer than two amplify phases after rst falls")
    if preset is not None and np.any(np.interp(reads, times, traces[3]) > vdd / 4):
        raise ngspice.SimulationError("the CMFB preset is still on at an amplify-phase read")
    errors = np.abs(np.interp(reads, times, common_mv))
    if errors[-1] > tolerance:
        raise ngspice.SimulationError(f"common mode still {errors[-1]:.3g} mV off at the last read")
    outside = np.nonzero(errors > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return reads[first] - reset_fall, errors


def deck(env, kind, start):
    cell, next_cell = KINDS[kind]
    bypass, byp = ("", "") if kind == "s1" else ("vcm vcm ", "0 ")
    level = 0.0 if start == "zero" else env["vdd"]
    body = FIXTURE + "\n".join([
        "",
        f"xd inp inn {bypass}op on b p1 p1e p2 p2e 0 0 rst sw {byp}0 0 0 0 ib1 vcm vrefp vrefn vdd 0 {cell}",
        f"xl op on vcm vcm lp ln lb p2 p2e p1 p1e 0 0 rst lsw 0 0 0 0 0 ib2 vcm vrefp vrefn vdd 0 {next_cell}",
        "xm vcm vcm op on mp mn 0 vdd 0 inmux",
        "xt op on rp rn 0 vdd 0 tgate2",
        "",
        "* CMFB gates at a rail before the supply ramps",
        f".ic v(xd.xota.cmfb)={level} v(xl.xota.cmfb)={level}",
        ".save v(rst) v(p2) v(op) v(on) v(vcm) v(xd.xota.preset)",
        ".option klu",
        f".tran 0.5n {STOP_NS}n 0 {MAX_STEP_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "let common_mv = 1e3 * ((v(op) + v(on))/2 - v(vcm))",
        "wrdata startup.txt v(rst) v(p2) common_mv v(xd.xota.preset)",
        ".endc",
    ])
    title = f"arapipecal CMFB start-up, {kind} stage from {'0 V' if start == 'zero' else 'vdd'} on its CMFB gate"
    return ngspice.deck(title, env, INCLUDES, body)


def main(kinds):
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown:
        raise ngspice.SimulationError(f"no such stage kind: {unknown}; the kinds are {list(KINDS)}")
    env = ngspice.environment()
    began = time.time()
    worst = 0.0
    for kind in kinds:
        for start in STARTS:
            name = f"{kind}_{start}"
            folder = env["dir"] / "cmfb_startup" / name
            ngspice.finish(ngspice.start(name, deck(env, kind, start), folder))
            times, (reset, phase, common_mv, preset) = ngspice.read_wrdata(folder / "startup.txt", 4)
            settle, errors = settle_time(times, reset, phase, common_mv, env["vdd"], preset)
            print(f"startup_{name}_us = {settle * 1e6:.6g}")
            print(f"first_read_{name}_mv = {errors[0]:.6g}")
            worst = max(worst, settle)
    print(f"startup_us = {worst * 1e6:.6g}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or list(KINDS))
    except ngspice.SimulationError as error:
        print(f"cmfb start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
