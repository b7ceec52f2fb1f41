#!/usr/bin/env python3
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from arapipecal import measure, ngspice  # noqa: E402

PERIOD = 100e-9
CLOCK_DELAY = 5e-9
VREF = 0.6
SAMPLES = 32
SIGNAL_BIN = 13
AMPLITUDE_DBFS = -1.0
WARMUP = 2
LATENCY = 5
# largest step: 0.1 ns gave the same residues within 50 uV at three times the run time
TSTEP = "1n"
SOLVER = ".option klu"
INCLUDES = [ROOT / "spice/stage.spice", ROOT / "spice/adc_core.spice"]

CONTROLS = (["rm%d" % k for k in range(1, 11)] + ["tap%d" % k for k in range(1, 11)]
            + ["zero%d" % k for k in range(1, 11)] + ["ref%d" % k for k in range(1, 11)]
            + ["frc%d" % k for k in range(1, 11)] + ["fval%d" % k for k in range(1, 11)]
            + ["ringpar", "ringld", "zeroa", "refa", "frca", "fvala", "zerob", "refb", "frcb", "fvalb"])

SUPPLIES = """
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.1
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 2
vrp_src vrp_s 0 1.2
rrp vrp_s vrefp 2
vrn_src vrn_s 0 0.6
rrn vrn_s vrefn 2
vclk_src clk_s 0 pulse(0 {vdd} %g 1n 1n 49n 100n)
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rrst rst_s rst 50
""" % CLOCK_DELAY

# forced-bit cases in the order they are run, repeated; the second round is used
CASES = [("zero", 1), ("zero", 0), ("ref", 1), ("ref", 0)]
ROUNDS = 2
FIRST_CASE_PERIOD = 4
# The CMFB gate of each OTA floats at DC, so the operating point leaves it at 0 V; start it near
# its switched steady state, which the first periods then refine.
CMFB_START = 0.7
CORE_STAGES = ["xs%d" % k for k in range(1, 11)] + ["xsa", "xsb"]


def cmfb_start(instances):
    return "\n".join(f".ic v({name}.xota.cmfb)={CMFB_START}" for name in instances)


def pwl(levels, changes, vdd):
    """A control line from (time, level) changes with 1 ns edges."""
    points = ["0 %g" % (vdd * levels[0])]
    for t, before, after in changes:
        points.append("%.4gn %g" % (t * 1e9, vdd * before))
        points.append("%.4gn %g" % (t * 1e9 + 1, vdd * after))
    return "pwl(" + " ".join(points) + ")"


def stage_deck(kind, env):
    vdd = env["vdd"]
    odd = kind != "s2"
    sample_start = CLOCK_DELAY + (0 if odd else PERIOD / 2)
    periods = FIRST_CASE_PERIOD + ROUNDS * len(CASES) + 1
    zero, ref, fval = [0], [0], [0]
    zero_t, ref_t, fval_t = [], [], []
    reads = []
    state = {"zero": 0, "ref": 0, "fval": 0}
    for round_index in range(ROUNDS):
        for case_index, (mode, bit) in enumerate(CASES):
            period = FIRST_CASE_PERIOD + round_index * len(CASES) + case_index
            t = sample_start + period * PERIOD + 3e-9
            new = {"zero": int(mode == "zero"), "ref": int(mode == "ref"), "fval": bit}
            for key, series in (("zero", zero_t), ("ref", ref_t), ("fval", fval_t)):
                if new[key] != state[key]:
                    series.append((t, state[key], new[key]))
            state = new
            if round_index == ROUNDS - 1:
                reads.append((mode, bit, sample_start + period * PERIOD + PERIOD - 2e-9))
    phases = "p1 p1e p2 p2e" if odd else "p2 p2e p1 p1e"
    load_phases = "p2 p2e p1 p1e" if odd else "p1 p1e p2 p2e"
    load_kind = {"s1": "stage_s2", "s2": "stage_unit", "unit": "stage_unit"}[kind]
    if kind == "s1":
        dut = (f"xdut vcm vcm outp outn bit {phases} 0 0 rst swap zero ref frc fval ib1 "
               f"vcm vrefp vrefn vdd 0 stage_s1")
    else:
        dut = (f"xdut vcm vcm vcm vcm outp outn bit {phases} 0 0 rst swap 0 zero ref frc fval "
               f"ib1 vcm vrefp vrefn vdd 0 stage_{kind}")
    load = (f"xload outp outn vcm vcm loadp loadn loadbit {load_phases} 0 0 rst loadswap 0 0 0 0 0 "
            f"ib2 vcm vrefp vrefn vdd 0 {load_kind}")
    meas = "let residue = v(outp) - v(outn)\n" + "\n".join(f"meas tran r{i} find residue at={t:.6e}" for i, (_, _, t) in enumerate(reads))
    echo = "\n".join(f'echo "r{i} = $&r{i}"' for i in range(len(reads)))
    body = f"""{SUPPLIES}
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iba ibb bias
{dut}
{load}
{cmfb_start(["xdut", "xload"])}
vfrc frc 0 {vdd}
vzero zero 0 {pwl(zero, zero_t, vdd)}
vref ref 0 {pwl(ref, ref_t, vdd)}
vfval fval 0 {pwl(fval, fval_t, vdd)}
.save v(outp) v(outn)
{SOLVER}
.tran {TSTEP} {periods * PERIOD * 1e9:.0f}n
.control
set num_threads=1
run
{meas}
{echo}
.endc"""
    return ngspice.deck(f"forced-bit runs of stage kind {kind}", env, INCLUDES, body), reads


def stage_result(figures, reads):
    values = {}
    for i, (mode, bit, _) in enumerate(reads):
        key = f"r{i}"
        if key not in figures:
            raise ngspice.SimulationError(f"forced-bit residue {key} was not measured")
        values[(mode, bit)] = figures[key]
    return measure.stage_params(values[("zero", 1)], values[("zero", 0)],
                                values[("ref", 1)], values[("ref", 0)], VREF)


def core_deck(env, title, periods, controls=None):
    """adc_core from a 50 ohm sine source; controls maps a control port to its PWL source."""
    controls = controls or {}
    unknown = set(controls) - set(CONTROLS)
    if unknown:
        raise ngspice.SimulationError(f"no such control port: {sorted(unknown)}")
    vdd = env["vdd"]
    amplitude = VREF * 10 ** (AMPLITUDE_DBFS / 20) / 2
    frequency = SIGNAL_BIN / SAMPLES / PERIOD
    stop = periods * PERIOD + CLOCK_DELAY
    ports = ("vinp vinn clk rst vcm vrefp vrefn b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 ba bb "
             + " ".join(name if name in controls else "0" for name in CONTROLS) + " vdd 0")
    sources = "\n".join(f"v{name} {name} 0 {line}" for name, line in controls.items())
    bits = " ".join(f"v(b{k})" for k in range(1, 11)) + " v(ba) v(bb)"
    body = f"""{SUPPLIES}
vinp_src inp_s 0 sin(0.9 {amplitude:.6f} {frequency:.6e} 0 0 0)
rinp inp_s vinp 50
vinn_src inn_s 0 sin(0.9 {-amplitude:.6f} {frequency:.6e} 0 0 0)
rinn inn_s vinn 50
{sources}
xadc {ports} adc_core
{cmfb_start("xadc." + name for name in CORE_STAGES)}
.save {bits} i(vsup)
{SOLVER}
.tran {TSTEP} {stop * 1e9:.0f}n
.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from={WARMUP * PERIOD:.6e} to={stop:.6e}
let power_mw = -supply_current * {vdd} * 1000
echo "power_mw = $&power_mw"
wrdata bits.txt {bits}
.endc"""
    return ngspice.deck(title, env, INCLUDES, body)


def stage_runs(env, work):
    runs = {}
    for kind in ("s1", "s2", "unit"):
        text, reads = stage_deck(kind, env)
        runs[kind] = (ngspice.start(f"stage_{kind}", text, work), reads)
    return runs


def stage_figures(runs):
    params = {kind: stage_result(ngspice.finish(run), reads) for kind, (run, reads) in runs.items()}
    for kind, value in params.items():
        print(f"gain_{kind} = {value['gain']:.5f}")
        print(f"dac_step_{kind}_mv = {value['dac_step'] * 1e3:.3f}")
        print(f"offset_{kind}_mv = {value['offset'] * 1e3:.3f}")
    return [params["s1"], params["s2"]] + [params["unit"]] * 8, params["unit"]


def main():
    env = ngspice.environment()
    work = env["dir"] / "pipeline"
    began = time.time()
    core = ngspice.start("pipeline", core_deck(env, "arapipecal whole pipeline, coherent record",
                                              WARMUP + SAMPLES + LATENCY), work)
    stages, _ = stage_figures(stage_runs(env, work))
    figures = ngspice.finish(core)
    if "power_mw" not in figures:
        raise ngspice.SimulationError("the pipeline run printed no power")

    weight, offset_term = measure.weights(stages, VREF)
    times, traces = ngspice.read_wrdata(work / "bits.txt", 12)
    traces = traces[:10]
    first_strobe = CLOCK_DELAY + WARMUP * PERIOD + PERIOD / 2
    bits = measure.align_bits(times, traces, first_strobe, PERIOD, SAMPLES, env["vdd"] / 2)
    estimate = measure.encode(bits, weight, offset_term)
    np.savetxt(work / "codes.txt", np.column_stack([bits, estimate]), fmt="%.6g")
    print(f"sndr_db = {measure.sndr_db(estimate, SIGNAL_BIN):.3f}")
    print(f"sfdr_db = {measure.sfdr_db(estimate, SIGNAL_BIN):.3f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"pipeline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
