#!/usr/bin/env python3
import os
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
LSB = 2.0 / 2 ** 9
TSTEP = "1n"
# A 1 ns step moved stage 1's residue by up to 3.3 mV on a moving input. Breakpoints every
# SAMPLING_STEP around each clock edge cover the top-plate opening and the strobe of every stage.
SAMPLING_STEP_NS = float(os.environ.get("ARAPIPECAL_SAMPLING_STEP_NS", "0.1"))
SAMPLING_WINDOW_NS = (0.5, 5.0)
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
CMFB_START = 0.65
CORE_STAGES = ["xs%d" % k for k in range(1, 11)] + ["xsa", "xsb"]


def cmfb_start(instances):
    return "\n".join(f".ic v({name}.xota.cmfb)={CMFB_START}" for name in instances)


def sampling_breakpoints(periods):
    """A dummy PWL source whose corners force small steps around every clock edge."""
    step = SAMPLING_STEP_NS
    if not step > 0:
        raise ngspice.SimulationError("the sampling step must be positive")
    start, stop = SAMPLING_WINDOW_NS
    count = int(round((stop - start) / step))
    points = ["0 0"]
    for half in range(2 * periods):
        edge = CLOCK_DELAY * 1e9 + half * PERIOD * 1e9 / 2
        for index in range(count + 1):
            points.append(f"{edge + start + index * step:.4f}n {index % 2}m")
    return "vbreak breakpoints 0 pwl(" + " ".join(points) + ")"


def pwl(levels, changes, vdd):
    """A control line from (time, level) changes with 1 ns edges."""
    points = ["0 %g" % (vdd * levels[0])]
    for t, before, after in changes:
        points.append("%.4gn %g" % (t * 1e9, vdd * before))
        points.append("%.4gn %g" % (t * 1e9 + 1, vdd * after))
    return "pwl(" + " ".join(points) + ")"


KINDS = ("s1", "s2", "unit")


def stage_cases(odd, vdd):
    """PWL lines of a stage's zero, reference and forced-bit inputs, its read times, and the end."""
    sample_start = CLOCK_DELAY + (0 if odd else PERIOD / 2)
    changes = {"zero": [], "ref": [], "fval": []}
    reads = []
    state = {"zero": 0, "ref": 0, "fval": 0}
    for round_index in range(ROUNDS):
        for case_index, (mode, bit) in enumerate(CASES):
            period = FIRST_CASE_PERIOD + round_index * len(CASES) + case_index
            t = sample_start + period * PERIOD + 3e-9
            new = {"zero": int(mode == "zero"), "ref": int(mode == "ref"), "fval": bit}
            for key in changes:
                if new[key] != state[key]:
                    changes[key].append((t, state[key], new[key]))
            state = new
            if round_index == ROUNDS - 1:
                reads.append((mode, bit, sample_start + period * PERIOD + PERIOD - 2e-9))
    end = sample_start + (FIRST_CASE_PERIOD + ROUNDS * len(CASES)) * PERIOD + 3e-9
    return changes, state, reads, end


def case_sources(odd, vdd, release=False):
    """PWL of each control, all returned low after the last case when release is set."""
    changes, state, reads, end = stage_cases(odd, vdd)
    if release:
        for key in changes:
            if state[key]:
                changes[key].append((end, 1, 0))
    return {key: pwl([0], series, vdd) for key, series in changes.items()}, reads, end


def stage_deck(env):
    """Forced-bit runs of the three stage kinds in one transient, each with its next stage as load."""
    vdd = env["vdd"]
    periods = FIRST_CASE_PERIOD + ROUNDS * len(CASES) + 1
    blocks, reads, meas = [], {}, ["let residue_{0} = v(outp_{0}) - v(outn_{0})".format(k) for k in KINDS]
    meas += ["let middle_{0} = (v(outp_{0}) + v(outn_{0}))/2".format(k) for k in KINDS]
    for index, kind in enumerate(KINDS):
        odd = kind != "s2"
        phases = "p1 p1e p2 p2e" if odd else "p2 p2e p1 p1e"
        load_phases = "p2 p2e p1 p1e" if odd else "p1 p1e p2 p2e"
        load_kind = {"s1": "stage_s2", "s2": "stage_unit", "unit": "stage_unit"}[kind]
        controls = f"zero_{kind} ref_{kind} frc fval_{kind} ib{2 * index + 1}"
        if kind == "s1":
            dut = (f"xdut_{kind} vcm vcm outp_{kind} outn_{kind} bit_{kind} {phases} 0 0 rst swap_{kind} "
                   f"{controls} vcm vrefp vrefn vdd 0 stage_s1")
        else:
            dut = (f"xdut_{kind} vcm vcm vcm vcm outp_{kind} outn_{kind} bit_{kind} {phases} 0 0 rst "
                   f"swap_{kind} 0 {controls} vcm vrefp vrefn vdd 0 stage_{kind}")
        load = (f"xload_{kind} outp_{kind} outn_{kind} vcm vcm loadp_{kind} loadn_{kind} loadbit_{kind} "
                f"{load_phases} 0 0 rst loadswap_{kind} 0 0 0 0 0 ib{2 * index + 2} vcm vrefp vrefn vdd 0 "
                f"{load_kind}")
        lines, reads[kind], _ = case_sources(odd, vdd)
        sources = "\n".join(f"v{key}_{kind} {key}_{kind} 0 {line}" for key, line in lines.items())
        blocks += [dut, load, sources]
        for i, (_, _, t) in enumerate(reads[kind]):
            meas.append(f"meas tran r_{kind}_{i} find residue_{kind} at={t:.6e}")
            meas.append(f"meas tran m_{kind}_{i} find middle_{kind} at={t:.6e}")
            meas.append(f'echo "r_{kind}_{i} = $&r_{kind}_{i}"')
            meas.append(f'echo "m_{kind}_{i} = $&m_{kind}_{i}"')
    block_text = "\n".join(blocks)
    saves = " ".join(f"v(outp_{k}) v(outn_{k})" for k in KINDS)
    meas_text = "\n".join(meas)
    body = f"""{SUPPLIES}
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iba ibb bias
{block_text}
{cmfb_start(f"{role}_{kind}" for kind in KINDS for role in ("xdut", "xload"))}
vfrc frc 0 {vdd}
.save {saves}
{SOLVER}
.tran {TSTEP} {periods * PERIOD * 1e9:.0f}n
.control
set num_threads=1
run
{meas_text}
.endc"""
    return ngspice.deck("forced-bit runs of the three stage kinds", env, INCLUDES, body), reads


def stage_result(figures, kind, reads):
    values, worst = {}, 0.0
    for i, (mode, bit, _) in enumerate(reads):
        for key in (f"r_{kind}_{i}", f"m_{kind}_{i}"):
            if key not in figures:
                raise ngspice.SimulationError(f"forced-bit figure {key} was not measured")
        values[(mode, bit)] = figures[f"r_{kind}_{i}"]
        worst = max(worst, abs(figures[f"m_{kind}_{i}"] - 0.9))
    params = measure.stage_params(values[("zero", 1)], values[("zero", 0)],
                                  values[("ref", 1)], values[("ref", 0)], VREF)
    params["common_mode_error"] = worst
    return params


def core_deck(env, title, periods, controls=None, warmup=WARMUP):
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
    outputs = " ".join(f"v(xadc.o{k}p) v(xadc.o{k}n)" for k in range(1, 11))
    body = f"""{SUPPLIES}
vinp_src inp_s 0 sin(0.9 {amplitude:.6f} {frequency:.6e} 0 0 0)
rinp inp_s vinp 50
vinn_src inn_s 0 sin(0.9 {-amplitude:.6f} {frequency:.6e} 0 0 0)
rinn inn_s vinn 50
{sources}
xadc {ports} adc_core
{cmfb_start("xadc." + name for name in CORE_STAGES)}
{sampling_breakpoints(periods)}
.save {bits} {outputs} i(vsup)
{SOLVER}
.tran {TSTEP} {stop * 1e9:.0f}n
.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from={warmup * PERIOD:.6e} to={stop:.6e}
let power_mw = -supply_current * {vdd} * 1000
echo "power_mw = $&power_mw"
wrdata bits.txt {bits}
wrdata outputs.txt {outputs}
.endc"""
    return ngspice.deck(title, env, INCLUDES, body)


def stage_runs(env, work):
    text, reads = stage_deck(env)
    return ngspice.start("stages", text, work), reads


def stage_figures(runs):
    run, reads = runs
    figures = ngspice.finish(run)
    params = {kind: stage_result(figures, kind, reads[kind]) for kind in KINDS}
    for kind, value in params.items():
        print(f"gain_{kind} = {value['gain']:.5f}")
        print(f"dac_step_{kind}_mv = {value['dac_step'] * 1e3:.3f}")
        print(f"offset_{kind}_mv = {value['offset'] * 1e3:.3f}")
    worst = max(value["common_mode_error"] for value in params.values())
    print(f"stage_common_mode_error_mv = {worst * 1e3:.3f}")
    return [params["s1"], params["s2"]] + [params["unit"]] * 8, params["unit"]


IN_PLACE_WARMUP = FIRST_CASE_PERIOD + ROUNDS * len(CASES) + 2


def in_place_controls(vdd):
    """Forced-bit cases of all ten stages at once in the core, ahead of the record.

    A zero or reference case ignores the stage's input, so every stage is measured in place
    while the sine already runs.
    """
    controls, reads = {}, {}
    for stage in range(1, 11):
        lines, reads[stage], end = case_sources(stage % 2 == 1, vdd, release=True)
        for key, line in lines.items():
            controls[f"{key}{stage}"] = line
        controls[f"frc{stage}"] = pwl([1], [(end, 1, 0)], vdd)
    return controls, reads


def in_place_stages(path, reads):
    """Gain, DAC step and offset of each of the ten stages from its own residues in the core."""
    times, outputs = ngspice.read_wrdata(path, 20)
    stages, worst = [], 0.0
    for stage in range(1, 11):
        plus, minus = outputs[2 * stage - 2], outputs[2 * stage - 1]
        values = {}
        for mode, bit, t in reads[stage]:
            values[(mode, bit)] = float(np.interp(t, times, plus) - np.interp(t, times, minus))
            worst = max(worst, measure.common_mode_error(times, plus, minus, [t], 0.9))
        params = measure.stage_params(values[("zero", 1)], values[("zero", 0)],
                                      values[("ref", 1)], values[("ref", 0)], VREF)
        print(f"gain_{stage} = {params['gain']:.5f}")
        print(f"dac_step_{stage}_mv = {params['dac_step'] * 1e3:.3f}")
        print(f"offset_{stage}_mv = {params['offset'] * 1e3:.3f}")
        stages.append(params)
    print(f"stage_common_mode_error_mv = {worst * 1e3:.3f}")
    return stages


def first_strobe_time(warmup):
    """Stage 1's strobe of the first sample of the record."""
    return CLOCK_DELAY + warmup * PERIOD + PERIOD / 2


def residue_common_mode(path, first_strobe, samples=SAMPLES):
    """Worst output common-mode error of stages 1 to 10 as the next stage takes their residues.

    Stage k's residue of sample n is read 1 ns before stage k + 1 strobes it.
    """
    times, outputs = ngspice.read_wrdata(path, 20)
    worst = 0.0
    for stage in range(10):
        reads = first_strobe + np.arange(samples) * PERIOD + (stage + 1) * PERIOD / 2 - 1e-9
        worst = max(worst, measure.common_mode_error(times, outputs[2 * stage], outputs[2 * stage + 1],
                                                     reads, 0.9))
    return worst


def main(in_place, removal_corner):
    env = ngspice.environment()
    work = env["dir"] / "pipeline"
    began = time.time()
    with_removal = env["corner"] == removal_corner
    if in_place and with_removal:
        raise ngspice.SimulationError("the removal run takes its weights from the stage deck, not in place")
    if in_place:
        controls, reads = in_place_controls(env["vdd"])
        warmup, title = IN_PLACE_WARMUP, "arapipecal whole pipeline, stages measured in place, coherent record"
    else:
        controls, reads = None, None
        warmup, title = WARMUP, "arapipecal whole pipeline, coherent record"
    core = ngspice.start("pipeline", core_deck(env, title, warmup + SAMPLES + LATENCY, controls, warmup), work)
    if with_removal:
        import removal
        # The record's first periods are the ten-stage reference of the removal run: the same
        # circuit, input and time steps up to the removal run's end.
        moved = ngspice.start("removal", removal.removal_deck(env), work / "removal")
    figures = ngspice.finish(core)
    if with_removal:
        ngspice.finish(moved)
    if in_place:
        stages = in_place_stages(work / "outputs.txt", reads)
    else:
        stages, unit = stage_figures(stage_runs(env, work))
    if with_removal:
        removal.report(work / "bits.txt", work / "removal/bits.txt", stages, unit, env["vdd"], work / "removal")
    if "power_mw" not in figures:
        raise ngspice.SimulationError("the pipeline run printed no power")

    weight, offset_term = measure.weights(stages, VREF)
    times, traces = ngspice.read_wrdata(work / "bits.txt", 12)
    traces = traces[:10]
    first_strobe = first_strobe_time(warmup)
    bits = measure.align_bits(times, traces, first_strobe, PERIOD, SAMPLES, env["vdd"] / 2)
    estimate = measure.encode(bits, weight, offset_term)
    np.savetxt(work / "codes.txt", np.column_stack([bits, estimate]), fmt="%.6g")
    print(f"sndr_db = {measure.sndr_db(estimate, SIGNAL_BIN):.3f}")
    print(f"sfdr_db = {measure.sfdr_db(estimate, SIGNAL_BIN):.3f}")
    print(f"code_error_lsb = {measure.code_error(estimate, SIGNAL_BIN, LSB):.3f}")
    print(f"common_mode_error_mv = {residue_common_mode(work / 'outputs.txt', first_strobe) * 1e3:.3f}")
    print(f"sampling_step_ns = {SAMPLING_STEP_NS:g}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")


def removal_corner(args):
    """The corner named after --removal-at, at which stage 3 also leaves and rejoins."""
    if "--removal-at" not in args:
        return None
    index = args.index("--removal-at") + 1
    if index >= len(args):
        raise ngspice.SimulationError("--removal-at needs a corner name")
    return args[index]


if __name__ == "__main__":
    try:
        main("--in-place" in sys.argv[1:], removal_corner(sys.argv[1:]))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"pipeline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
