# arapipecal

arapipecal is a 10 MS/s pipeline ADC hard macro in SKY130 for the receive path of a single-pair
industrial Ethernet PHY. Ten 1-bit stages with an interstage gain of 1.9 convert a 1.2 V peak-to-peak
differential input. The output is the sum of each bit times a measured weight. Two spare stages form a
cyclic converter (the ring) that measures one conversion stage at a time, out of the path, while the
other nine keep converting. That is the background calibration.

```
 vinp/vinn -> S1 -> S2 -> S3 -> ... -> S10        each stage: flip-around MDAC, folded-cascode OTA with
   (boot-     |  \   |  \   |            |        SC-CMFB, StrongARM comparator, phase select
   strapped)  |   \--+---\--+-- bypass --|        bypass: S(k+1) samples S(k-1) while Sk is out
              +------+------+- ring bus -+--> spare A <-> spare B  (ring, calibration only)
 clk -> clock_gen (p1, p2, early phases) -> phase_sel in every stage      bias (start-up) -> all OTAs
```

## Results

Stage 1's OTA, capacitor array and comparator are drawn (`layout/stage1.tcl`). Every bench simulates
their extracted netlists (capacitance only) in place of the schematics wherever it instantiates them,
and the last column below names the extracted cells under each figure. Everything else stays
schematic with junction areas and estimated wire loads scaled from the extractions: mdac_s1's
switches, both bootstrap switches, comparator_hold, phase_sel, clock_gen, bias, ota_s2, ota_unit,
mdac_s2, mdac_unit, inmux, tgate2 and the routes between cells. The devices are silent in transient,
so no transistor figure includes noise. The model's figures include kT/C and OTA noise from the
`.noise` estimate of each stage kind. Figures are without mismatch unless a sample count is given.

The figures below were printed by one run of `.ci/run` on a clean clone of commit bc933be (an empty
HOME), read from its bench logs. The mismatch-sample rows of that run are not copied here. Every
row met its limit in that run except the logic rows, which are not built, and `model_input_error`
at tt and ss_cold; both stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | extracted cells |
|---|---|---|---|---|---|
| sndr_typical, sndr | >= 40 dB | 62.77 | 57.62 | 57.89 | ota_s1, cap_array_s1, comparator |
| power | <= 14 mW | 4.73 | | | ota_s1, cap_array_s1, comparator |
| code_error | <= 0.5 LSB | 0.280 | 0.431 | 0.390 | ota_s1, cap_array_s1, comparator |
| pipeline_common_mode | <= 10 mV | 1.74 | 3.52 | 5.31 | ota_s1, cap_array_s1, comparator |
| model_sndr_agreement | <= 2 dB | 0.000 | 0.000 | 0.000 | ota_s1, cap_array_s1, comparator |
| model_code_agreement | <= 2 LSB | 0.000 | 0.000 | 0.000 | ota_s1, cap_array_s1, comparator |
| model_input_error (project row) | <= 20 uV | **28.2, unmet** | **36.7, unmet** | 15.8 | ota_s1, cap_array_s1, comparator |
| removal_code_error | <= 2 LSB | 0.380 | | | ota_s1, cap_array_s1, comparator |
| removal_misplaced | <= 0 | 0 | | | ota_s1, cap_array_s1, comparator |
| sndr_calibrated (model) | >= 45 dB | 52.68 | 52.81 | 52.55 | ota_s1, cap_array_s1, comparator (stage runs) |
| sfdr_calibrated (model) | >= 52 dB | 77.84 | 79.68 | 78.89 | ota_s1, cap_array_s1, comparator (stage runs) |
| sndr_nyquist (model, stretch) | >= 50 dB | 52.55 | 52.68 | 52.42 | ota_s1, cap_array_s1, comparator (stage runs) |
| sndr_calibrated, sfdr_calibrated at 1.71 V and 85 C (model) | >= 45 dB, >= 52 dB | | 52.66, 77.21 | 52.51, 79.20 | ota_s1, cap_array_s1, comparator (stage runs) |
| cmfb_startup | <= 0.2 us | 0.0989 | 0.0999 | 0.0982 | ota_s1, cap_array_s1, comparator |
| settling | <= 0.1 % | 0.0150 | 0.0343 | 0.0108 | ota_s1, cap_array_s1, comparator |
| settle_common_mode | <= 10 mV | 1.90 | 2.74 | 5.30 | ota_s1, cap_array_s1, comparator |
| settle_static_error | <= 1 mV | 0.0539 | 0.295 | 0.164 | ota_s1, cap_array_s1, comparator |
| phase_margin | >= 60 deg | 61.19 | 62.10 | 61.44 | ota_s1 |
| cm_phase_margin | >= 45 deg | 82.80 | 80.31 | 84.85 | ota_s1 |
| ota_gain_swing | >= 60 dB | 65.52 | 64.01 | 64.60 | ota_s1 |
| bias_startup | <= 10 us | 0.275 | 0.320 | 0.175 | none |
| bias_current | <= 2 % | 0.00264 | 0.00240 | 0.00323 | none |
| strobe_alignment | <= 0.3 ns | 0.102 | 0.0198 | 0.107 | ota_s1, cap_array_s1, comparator |
| frontend_skew | <= 0.1 ns | 0.0166 | 0.0056 | 0.0118 | ota_s1, cap_array_s1, comparator |
| frontend_hd3_s1 | <= -65 dBc | -81.90 | -82.60 | -79.43 | ota_s1, cap_array_s1, comparator |
| frontend_hd3_s2 | <= -65 dBc | -77.61 | -77.72 | -75.52 | ota_s1, cap_array_s1, comparator |
| clock_nonoverlap_low, _high | 1 to 2.5 ns | 1.774 | 2.241 to 2.243 | 1.505 to 1.507 | none |
| clock_early_lead_low, _high | 0.5 to 1 ns | 0.693 to 0.694 | 0.820 to 0.821 | 0.634 to 0.635 | none |
| clock_early_lead at the crossings | 0.5 to 1 ns | | 0.823 (temp=85 vdd=1.71) | 0.612 (temp=-40 vdd=1.89) | none |
| bootstrap_on_resistance | <= 150 ohm | 109.6 | 108.0 | 116.6 | none |
| bootstrap_bypass_on_resistance | <= 300 ohm | 228.8 | 229.2 | 263.2 | none |
| bootstrap_stress | <= 1.95 V | 1.827 | 1.857 | 1.921 | none |
| bootstrap_stress_cold_high_supply | <= 1.95 V | | 1.916 (temp=-40 vdd=1.89) | 1.916 (temp=-40 vdd=1.89) | none |
| stage1_offset (`signoff/ota_s1.toml`) | -1 to 1 mV | 0.0090 | -0.0008 | 0.0033 | ota_s1, cap_array_s1 |
| stage1_offset_common_mode (`signoff/ota_s1.toml`) | <= 10 mV | 2.06 | 2.27 | 5.21 | ota_s1, cap_array_s1 |

`signoff/crossings.toml` read at most 4.70 mV for `settle_common_mode_crossed` (at most 10 mV) in
the same run. The model bench put stage 1's effective sampling instant 1.395, 1.629 and 1.126 ns
after the clock's falling edge at tt, ss_cold and ff_hot, and stage 2's bypass 0.042 to 0.053 ns
after stage 1's. Stage 1's stage deck measures the instant with stage 2 on its own phase, as in
conversion, and the bypass with stage 1 in a zero case, as when it is out; its clock phases carry
120 fF for the core's other phase selectors and wires, and p1e fell within 1.6 ps of the core's at
each corner. Two crests of the record's sine at the sampling instant, against DC levels of the same
amplitude, gave the sampling network's tracking gain at the record's frequency: 75, 96 and 21 ppm
low at tt, ss_cold and ff_hot (first-order time constants 0.48, 0.54 and 0.25 ns), and the model
scales its input by it. The model takes stage 2's bypass transfer from six DC levels of the same
deck: its gain error read -98 to +24 ppm at the locked corners. The input-referred noise estimate
was 247, 203 and 293 uV rms with every stage in the path and 322, 263 and 383 uV with stage 1 out.
With noise off the model's record read 53.1 to 53.2 dB. The calibration converged in one pass at
every point. The pipeline and model benches share each stage deck that both run at a corner
(`build/shared-runs`): the first to start it runs it and the other reads its files. At most two
stage decks run at once in the tree.

The model's SNDR sits near 52.7 dB at every corner, because a stage is out of the path for most of
the record and the nine-stage quantisation limit is 51.9 dB at full scale. On the pipeline's own
input with noise off every bit of its record equals the transistors' at all three corners. Its stage
1 residues differ from the core's by 15.8 to 36.7 uV rms referred to the input, over the plan's
20 uV at tt and ss_cold; the same stage deck at a tenfold tighter tolerance moves the model by
43 uV, so the row lies below the simulator's reproducibility (`doc/design_notes.rst`).

`make mismatch` last ran the whole pipeline with device mismatch at tt, seeds 1 to 3, each stage measured
in place through its own zero, reference and forced-bit inputs in the same transient (commit
311330a, 37 minutes a seed). SNDR was 58.49, 59.35 and 58.20 dB, the largest code error 0.341,
0.422 and 0.361 LSB, SFDR 64.5, 66.5 and 62.6 dB. No sample stopped in the model parameter check.
The stages' output offsets spread from -13.7 to +10.9 mV. The output common mode at the reads was
off by 13.0, 8.8 and 11.9 mV, so two seeds lie above the 10 mV that the `pipeline_common_mode` row
holds without mismatch. The earlier seeds of commit
0318470, before the CMFB replica and the comparator hold, gave 57.59 to 58.14 dB and at most 10.8 mV.

`make crossings` last ran the short benches outside CI at ss and ff with both supply and temperature
ends, at sf and fs with the same four points, and at ss and ff with resistors and capacitors
opposite to the transistors. The first run found one failure: the settle bench's output common mode
reached 14.55 mV at fs, 1.71 V, 85 C and 12.01 mV at sf, 1.89 V, -40 C against 10 mV. The CMFB
reference of ota_s2 and ota_unit is now a replica half circuit, and the tail, sinks and NMOS
cascodes are copies of one-finger devices. `signoff/crossings.toml` keeps the two failing points as
the row `settle_common_mode_crossed` in CI. The settle and bootstrap benches were last run at every
crossing on commit 311330a (`doc/crossings-stage.md`), and the block benches on commit ecad4d2
(`doc/crossings-blocks.md`). Every row held at every crossing. The narrowest margins were the early
lead (0.527 ns at ff, 1.89 V, -40 C against 0.5 ns), the settle bench's static error (0.86 mV in the
unit stage at ss, 1.71 V, -40 C against 1 mV), its settling error (0.083 % in the unit stage with
the ring bus as load at the same point, against 0.1 %), the OTA gain over the swing (60.6 dB at
ss_rc_low, 1.71 V, 85 C against 60 dB) and the bypass switch's on-resistance (285 ohm at ss, 1.71 V,
85 C against 300 ohm). The output common mode reached at most 6.6 mV. The frontend bench ran at
every crossing on the circuits of commit 311330a and held every row (`doc/crossings-frontend.md`).
Stage 2 sampled at most 0.044 ns from stage 1 (fs, 1.71 V, 85 C), HD3 stayed at -74.1 dBc or below
(stage 2 at ff, 1.71 V, 85 C), and the strobe lag reached 0.140 ns (ss, 1.71 V, 85 C), against
0.1 ns, -65 dBc and 0.3 ns.

The mismatch seeds and the crossings were not rerun on this change's cells (wire estimates, CMFB
preset and replicas, the faster ota_unit, ota_s1's shorter sinks and drawn dummies, and the clock
generator's two-branch lead). The CMFB's own rows judge the output common mode under mismatch
(`cmfb_common_mode_*`, 30 samples) and the lead's rows its mismatch
(`clock_early_lead_mismatch_*`, 30 samples).

CI (`.ci/run`, the command above) prints its wall time, its peak memory, the processor time of all
it started and the run times of every bench summed. The clean-clone run of commit bc933be took
78 min 46 s on 8 cores with a peak of 15.4 GB in use (14.9 GB above the level before the run). It
used 407.1 processor minutes, and its bench runs added up to 365.8 minutes. Its three pipeline runs
took 44.9, 48.6 and 46.7 minutes (ff_hot, ss_cold, tt) on the loaded machine, and the model bench
6.1 to 14.4 minutes a point. It ended `SIGNOFF OPEN` for `signoff/arapipecal.toml` (59 of 65 rows
met, the open ones in `signoff/pending`, both planted faults caught) and `SIGNOFF PASS` for the
comparator, the stage 1 OTA and array, the capacitor array and the crossings. CI is over its
45-minute limit, its runs over the 200 CPU-minutes of review finding R53 and the model bench over
its 8 minutes a point, and these stand in `signoff/pending`. `make jobs` prints the job count,
`nproc` less two (five on this machine).

## Ports of adc_core

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, +-0.3 V a side at full scale |
| clk | in | 10 MHz clock, 50 % duty |
| rst | in | high clears every stage's phase swap and holds every stage in its sampling phase, with each OTA output reset to vcm |
| vcm, vrefp, vrefn | in | 0.9 V, 1.2 V and 0.6 V from the board (Vref = 0.6 V differential) |
| b1 to b10 | out | stage bits, high for s = +1; stage k resolves a sample (k - 1) half periods after stage 1 |
| ba, bb | out | bits of spares A and B |
| rm1 to rm10 | in | removal request of each stage: the next stage takes its bypass, and every later stage swaps phase at the end of its own amplify phase. rm_k rises in stage k's sampling phase (p1 for odd k, p2 for even k) and falls in stage k's amplify phase, the core bench's schedule changing it 10 ns after the phase starts; both are halves in which stage k+1 amplifies. A fall in stage k's sampling phase corrupts the sample that stage k+1 is then taking on its bypass. The sample that stage k is taking when rm_k rises is finished by the ring: tap_k and ringld rise with rm_k and stay high for two half periods, so that spare A samples stage k's residue in stage k's amplify phase. Stage 10's residue feeds no stage, so rm10 needs no ring |
| tap1 to tap10 | in | connects a stage's residue to the ring bus |
| zero1 to zero10, ref1 to ref10 | in | calibration inputs of each stage: zero input, or Cf at the reference |
| frc1 to frc10, fval1 to fval10 | in | forced bit of each stage |
| ringpar | in | spare A samples on p2 instead of p1 (set by the parity of the measured stage) |
| ringld | in | spare A samples the ring bus instead of spare B |
| zeroa, refa, frca, fvala, zerob, refb, frcb, fvalb | in | calibration inputs of the spares |
| vdd, vss | supply | 1.71 to 1.89 V, substrate ground |

In normal conversion every control input is low.

## Blocks

| cell | form | contents |
|---|---|---|
| ota_s1, ota_s2, ota_unit | xschem (ota_s1 drawn) | NMOS-input folded cascode, switched-capacitor CMFB, output reset to vcm while sampling, own bias from a 10 uA reference with diode cascode biases; in ota_s2 and ota_unit the CMFB reference is a replica half circuit of three copies; a clock-loss detector presets the CMFB gate to the reference level while rst is high or the clock stops |
| mdac_s1, mdac_s2, mdac_unit | xschem | Cs = 9 and Cf = 10 MIM units a side, top- and bottom-plate switches, DAC, zero and reference switches, bit and mode decode; mdac_s2 also drives its bypass switches |
| cap_array_s1 | xschem, drawn | stage 1's 38 MIM units, common centroid inside a ring of dummies |
| comparator | xschem, drawn | StrongARM with output buffers that switch only on a resolved decision, and a NOR latch |
| comparator_hold | xschem | transmission gate and 100 fF a side that hold the input for the comparator of stages 1 and 2, opened just after the top plates |
| bootstrap_switch | xschem | stage 1 sampling switch, one boosted gate for the Cs and Cf switches |
| bootstrap_bypass | xschem | half-size copy of bootstrap_switch, through which stage 2 samples the input while stage 1 is out |
| clock_gen | xschem | non-overlapping p1 and p2 with early phases |
| phase_sel | xschem | per-stage phase swap latched at the end of the stage's own amplify phase, and the reset hold |
| bias | xschem | constant-gm reference with start-up and twelve 10 uA outputs |
| inmux, tgate2 | xschem | stage input multiplexer (normal or bypass; in stage 2 the comparator's only) and ring-bus tap |
| stage_s1, stage_s2, stage_unit | SPICE | one stage of each kind |
| adc_core | SPICE | ten stages, two spares as the ring, ring bus, clock generator and bias; stage 10 alone carries the output load capacitor |
| model | Python (`model/arapipecal/model.py`) | stages as r = G x - s D + o plus a fitted cubic, stage 2's bypass transfer while stage 1 is out, with capacitor, comparator and OTA mismatch and noise; the ring's self-calibration, each stage's removal, four cases and return, the offset-term correction between path configurations and the 14-bit saturating encoder |

## Sign-off

The project is judged by `signoff`, a tool that this project needs and does not contain. It must be on
the PATH, with the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Magic and Netgen. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every
failing item listed in `signoff/pending`, which names each row not yet met with its figure, and each
part of the specification not yet built.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/arapipecal.toml` | models | every row of the specification and the project's own rows, with the drawn cells extracted in place |
| `signoff/comparator.toml` | analog | the drawn comparator: DRC, LVS, its systematic offset, and a planted layout fault |
| `signoff/ota_s1.toml` | analog | the drawn stage 1 OTA and capacitor array: DRC, LVS, and stage 1's offset and common mode from clocked forced-bit cases around both extractions |
| `signoff/cap_array_s1.toml` | analog | the drawn capacitor array: DRC, LVS, its Cs/Cf ratio and the match between its sides |
| `signoff/crossings.toml` | models | the output common mode of stage 2 and a unit stage at the sf and fs crossings where it once failed |

`benches/crossings.toml` and `benches/mismatch.toml` serve the longer runs outside CI.

## Use

| command | what it does |
|---|---|
| `make tt` | netlists the schematics and runs the pipeline bench at the typical corner |
| `make check` | netlists the schematics, draws the layout, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make test` | the unit tests of the measurement code, the schedules and the model alone |
| `make jobs` | prints the cores and the job count that `make check` uses (`nproc` less two, from 1 to 5) |
| `make layout` | draws stage 1's comparator, capacitor array and OTA with `layout/stage1.tcl` into `build/layout/` |
| `make layout-png` | renders the drawn cells into `doc/*_layout.png` |
| `make crossings` | runs the short benches at the supply, temperature, process and R/C crossings and writes `doc/crossings*.md` |
| `make mismatch` | runs the whole pipeline with device mismatch at three fixed seeds at tt, each stage measured in place |
| `make step-study` | runs the pipeline bench at ff_hot with the step at the sampling instants at 0.1 and 0.05 ns |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | stages and the converter core as SPICE subcircuits |
| `layout/` | the Magic script that draws stage 1's cells, and the renderer of their pictures |
| `benches/` | ngspice decks and the command benches; `core.py` builds the core deck and the control schedule of any stage's removal, calibration cases and ring loads, `stage_runs.py` the stage decks that the pipeline and model benches share, at most two of them running at once |
| `model/arapipecal/` | measurement code (stage parameters, weights, SNDR) and the model with background calibration |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the schedules and the model, planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
| `doc/` | review findings, design notes, the step study, the crossing tables and the layout pictures |
