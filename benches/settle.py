#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from arapipecal import ngspice  # noqa: E402

INCLUDES = [ROOT / "spice/stage.spice", ROOT / "benches/settle_fixture.spice"]
# each stage kind and the kind of the stage after it
KINDS = {"s1": ("stage_s1", "stage_s2"), "s2": ("stage_s2", "stage_unit"), "unit": ("stage_unit", "stage_unit")}
LOADS = ("next", "ring")
CASES = [f"{kind}_{load}" for kind in KINDS for load in LOADS]
# The next-stage decks run the forced-bit cases after the held phase; the ring decks end with it.
STOP_NS = {"next": 1160, "ring": 650}
OFF_TAPS = 9
CMFB_START = 0.65
FORCED_READS_NS = {"zero_plus": 854, "zero_minus": 954, "ref_plus": 1054, "ref_minus": 1154}


def instances(kind, load):
    """The stage under test, its next stage, and for the ring case the bus, its taps and spare A."""
    cell, next_cell = KINDS[kind]
    bypass, byp = ("", "") if kind == "s1" else ("vcm vcm ", "0 ")
    forced = "zero refin frc fval" if load == "next" else "0 0 0 0"
    on = load == "ring"
    lines = [
        f"xd inp inn {bypass}op on b p1 p1e p2 p2e 0 0 rst sw {byp}{forced} ib1 vcm vrefp vrefn vdd 0 {cell}",
        f"xl op on vcm vcm lp ln lb p2 p2e p1 p1e 0 0 rst lsw {'vdd' if on else '0'} 0 0 0 0 ib2 "
        f"vcm vrefp vrefn vdd 0 {next_cell}",
        "xm vcm vcm op on mp mn 0 vdd 0 inmux",
    ]
    if not on:
        lines.append("xt op on rp rn 0 vdd 0 tgate2")
        return lines, ["xd", "xl"]
    lines.append("xt op on ringp ringn vdd vdd 0 tgate2")
    lines += [f"xoff{k} vcm vcm ringp ringn 0 vdd 0 tgate2" for k in range(OFF_TAPS)]
    lines += ["cwp ringp 0 60f", "cwn ringn 0 60f",
              "xa vcm vcm ringp ringn ap an ab p2 p2e p1 p1e 0 0 rst asw vdd 0 0 0 0 ib3 "
              "vcm vrefp vrefn vdd 0 stage_unit"]
    return lines, ["xd", "xl", "xa"]


def measures(case, forced):
    """Residue 40 ns into the held amplify phase against its end, and the common mode then."""
    lines = [
        "meas tran start when v(p2)=0.8 rise=4",
        "let t40 = start + 40n",
        "let tend = start + 280n",
        "let residue = v(op) - v(on)",
        "meas tran early find residue at=$&t40",
        "meas tran late find residue at=$&tend",
        "let error_pct = 100 * abs(early - late) / abs(late)",
        f'echo "error_{case}_pct = $&error_pct"',
        f'echo "residue_{case}_v = $&late"',
        "let common = (v(op) + v(on))/2 - v(vcm)",
        "meas tran cm find common at=$&t40",
        "let cm_error_mv = 1e3 * abs(cm)",
        f'echo "cm_error_{case}_mv = $&cm_error_mv"',
    ]
    if forced:
        kind = case.split("_")[0]
        lines += ["* settled residue against G x - s D + o from the forced-bit residues",
                  "let vref = 0.6",
                  "let x = v(in_ps) - v(in_ns)",
                  "meas tran xin find x at=$&tend",
                  "meas tran bit find v(b) at=$&tend"]
        lines += [f"meas tran r_{name} find residue at={t}n" for name, t in FORCED_READS_NS.items()]
        lines += ["let step = (r_zero_minus - r_zero_plus)/2",
                  "let offset = (r_zero_minus + r_zero_plus)/2",
                  "let gain = ((r_ref_plus - r_zero_plus) + (r_zero_minus - r_ref_minus))/2/vref + step/vref",
                  "let sign = 2*(bit gt 0.8) - 1",
                  "let static_error_mv = 1e3 * abs(late - (gain*xin - sign*step + offset))",
                  "let offset_mv = 1e3 * offset",
                  f'echo "gain_{kind} = $&gain"',
                  f'echo "dac_step_{kind}_v = $&step"',
                  f'echo "offset_{kind}_mv = $&offset_mv"',
                  f'echo "static_error_{kind}_mv = $&static_error_mv"']
    return lines


def case_deck(env, case):
    kind, load = case.split("_")
    lines, stages = instances(kind, load)
    ic = [f".ic v({name}.xota.cmfb)={CMFB_START}" for name in stages]
    body = "\n".join(lines + ["", "* CMFB gates float at DC: start them near their switched steady state (the cmfb_startup row covers the loop from either rail)"] + ic + [
        ".save v(p2) v(vcm) v(in_ps) v(in_ns) v(b) v(op) v(on)",
        ".option klu",
        f".tran 0.5n {STOP_NS[load]}n",
        ".control",
        "set num_threads=1",
        "run",
    ] + measures(case, load == "next") + [".endc"])
    title = f"arapipecal residue settling, {kind} stage with the {'ring bus' if load == 'ring' else 'next stage'} as load"
    return ngspice.deck(title, env, INCLUDES, body)


def main(cases):
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise ngspice.SimulationError(f"no such settle case: {unknown}; the cases are {CASES}")
    env = ngspice.environment()
    began = time.time()
    # one deck at a time, so that a run holds at most three stages' models
    for case in cases:
        figures = ngspice.finish(ngspice.start(case, case_deck(env, case), env["dir"] / "settle"))
        kind, load = case.split("_")
        # each case's figures, and the names that the rows take the worst of
        worst = {"error_pct": f"error_{case}_pct", "cm_error_mv": f"cm_error_{case}_mv"}
        names = [worst["error_pct"], f"residue_{case}_v", worst["cm_error_mv"]]
        if load == "next":
            worst["static_error_mv"] = f"static_error_{kind}_mv"
            names += [f"gain_{kind}", f"dac_step_{kind}_v", f"offset_{kind}_mv", worst["static_error_mv"]]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ngspice.SimulationError(f"{case} printed no {missing}")
        for name in names:
            print(f"{name} = {figures[name]:.6g}")
        for row, name in worst.items():
            print(f"{row} = {figures[name]:.6g}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or CASES)
    except ngspice.SimulationError as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
