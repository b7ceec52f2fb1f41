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

Stage 1's OTA, capacitor array and comparator are drawn (`layout/stage1.tcl`) and every bench of
`signoff/arapipecal.toml` simulates their extracted netlists (capacitance only) in place of the
schematics, in all twelve stages for the comparator. Every other cell is simulated from its
schematic with junction areas and estimated wire loads. The devices are silent in transient, so no
figure includes noise. Figures without mismatch unless a sample count is given.

Every figure below was printed by one run of `.ci/run` on a clean clone of commit 311330a (an empty HOME).
The last column is signoff's label of the netlists: in `signoff/arapipecal.toml` the drawn comparator, array and
stage 1 OTA are extracted even where it says schematic, and in the three analog configurations the cell is its layout.
Where a row holds at a supply or temperature crossing, the point is given beside the figure.

| row | limit | tt | ss_cold | ff_hot | netlists |
|---|---|---|---|---|---|
| sndr_typical | >= 40 dB | 59.97 |  |  | schematic |
| sndr | >= 40 dB | 59.97 | 58.15 | 58.75 | schematic |
| power | <= 14 mW | 3.83 |  |  | schematic |
| settling | <= 0.1 % | 0.01029 | 0.08271 | 0.01649 | schematic |
| phase_margin | >= 60 deg | 65.62 | 66.97 | 65.1 | schematic |
| cm_phase_margin | >= 45 deg | 75.89 | 73.5 | 78.02 | schematic |
| comparator_offset, 30 samples, sigma | <= 6 mV | 2.392 (sigma of 30 samples) |  |  | configured |
| bias_startup | <= 10 us | 0.275 | 0.3203 | 0.175 | schematic |
| bias_current | <= 2 % | 0.002642 | 0.002402 | 0.003225 | schematic |
| removal_code_error | <= 2 LSB | 0.38 |  |  | schematic |
| removal_misplaced | <= 0 | 0 |  |  | schematic |
| frontend_skew | <= 0.1 ns | 0.0225 | 0.0262 | 0.0153 | schematic |
| frontend_hd3_s1 | <= -65 dBc | -81.95 | -82.35 | -79.56 | schematic |
| frontend_hd3_s2 | <= -65 dBc | -78.35 | -79.43 | -74.57 | schematic |
| strobe_alignment | <= 0.3 ns | 0.09888 | 0.009721 | 0.1105 | schematic |
| clock_nonoverlap_low | >= 1 ns | 1.673 | 2.151 | 1.392 | schematic |
| clock_nonoverlap_high | <= 2.5 ns | 1.678 | 2.154 | 1.394 | schematic |
| clock_early_lead_low | >= 0.5 ns | 0.7172 | 0.8383 | 0.6389 | schematic |
| clock_early_lead_high | <= 1 ns | 0.7185 | 0.8384 | 0.6391 | schematic |
| phase_swap | <= 0 | 0 | 0 | 0 | schematic |
| bootstrap_on_resistance | <= 150 ohm | 106.4 | 104.1 | 114 | schematic |
| bootstrap_stress | <= 1.95 V | 1.827 | 1.87 | 1.921 | schematic |
| comparator_hold | <= 0.2 V | 0.0144 | 0.0138 | 0.01374 | configured |
| comparator_offset_ss_cold, 30 samples, sigma | <= 6 mV |  | 2.342 (sigma of 30 samples) |  | configured |
| comparator_offset_ff_hot, 30 samples, sigma | <= 6 mV |  |  | 2.429 (sigma of 30 samples) | configured |
| ota_gain_swing | >= 60 dB | 65.81 | 64.22 | 64.99 | schematic |
| ota_gain_swing_hot_low_supply | >= 60 dB |  | 64.21 (temp=85 vdd=1.71) | 61.99 (temp=85 vdd=1.71) | schematic |
| ota_offset_s1, 30 samples, sigma | <= 3 mV | 1.485 (sigma of 30 samples) |  |  | schematic |
| ota_offset_s2, 30 samples, sigma | <= 3 mV | 1.523 (sigma of 30 samples) |  |  | schematic |
| ota_offset_unit, 30 samples, sigma | <= 3 mV | 1.957 (sigma of 30 samples) |  |  | schematic |
| code_error | <= 0.5 LSB | 0.306 | 0.441 | 0.364 | schematic |
| pipeline_common_mode | <= 10 mV | 1.758 | 4.045 | 6.607 | schematic |
| clock_early_lead_cold_high_supply | >= 0.5 ns |  |  | 0.5273 (temp=-40 vdd=1.89) | schematic |
| clock_early_lead_hot_low_supply | <= 1 ns |  | 0.9466 (temp=85 vdd=1.71) |  | schematic |
| phase_reset_state | <= 0 | 0 | 0 | 0 | schematic |
| bootstrap_stress_cold_high_supply | <= 1.95 V |  | 1.924 (temp=-40 vdd=1.89) | 1.918 (temp=-40 vdd=1.89) | schematic |
| bootstrap_bypass_on_resistance | <= 300 ohm | 216.1 | 213.6 | 251.1 | schematic |
| settle_common_mode | <= 10 mV | 1.952 | 4.535 | 5.624 | schematic |
| settle_static_error | <= 1 mV | 0.03833 | 0.8596 | 0.2941 | schematic |
| comparator_systematic_offset | >= -1 and <= 1 mV | -0.003281 | -0.00206 | 0.006638 | layout |
| ota_s1_systematic_offset | >= -1 and <= 1 mV | 1.12e-09 | 1.151e-08 | -1.345e-08 | layout |
| cap_array_ratio_error | <= 0.1 % | 0.01795 | 0.01562 | 0.02076 | layout |
| cap_array_side_mismatch | <= 0.05 % | 0.0005034 | 0.0004382 | 0.0005823 | layout |

The same run gave SFDR 64.51, 61.59 and 62.07 dB at tt, ss_cold and ff_hot, and the pipeline bench took 31.5,
34.0 and 31.7 minutes there; at tt that includes the removal run of stage 3, which runs beside the record and
reads its ten-stage codes from it. `signoff/crossings.toml` gave 5.68 mV at sf_cold_high (sf, 1.89 V, -40 C) and
6.63 mV at fs_hot_low (fs, 1.71 V, 85 C) for `settle_common_mode_crossed` (at most 10 mV). The model and
calibration logic rows are not built and are listed in `signoff/pending`.

The pipeline bench takes its weights from forced-bit runs of each stage kind at the same corner and
puts a breakpoint every 0.1 ns from 0.5 to 5 ns after every clock edge. Halving that step at ff_hot
left every bit of the record unchanged, on commit 311330a as before (`doc/step_study.rst`); with the
former 1 ns step the same corner read 54.3 dB. The largest code error is measured against the input sample fitted to the
record, so that a dead comparator in stage 8, 9 or 10 fails it.

`make mismatch` ran the whole pipeline with device mismatch at tt, seeds 1 to 3, each stage measured
in place through its own zero, reference and forced-bit inputs in the same transient (commit
311330a, 37 minutes a seed). SNDR was 58.49, 59.35 and 58.20 dB, the largest code error 0.341,
0.422 and 0.361 LSB, SFDR 64.5, 66.5 and 62.6 dB. No sample stopped in the model parameter check.
The stages' output offsets spread from -13.7 to +10.9 mV. The output common mode at the reads was
off by 13.0, 8.8 and 11.9 mV, so two seeds lie above the 10 mV that the `pipeline_common_mode` row
holds without mismatch; no row judges the common mode under mismatch. The earlier seeds of commit
0318470, before the CMFB replica and the comparator hold, gave 57.59 to 58.14 dB and at most 10.8 mV.

`make crossings` ran the short benches outside CI at ss and ff with both supply and temperature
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

CI (`.ci/run`, the command above) ran for 34 min 40 s on 8 cores, within its 45-minute limit but
above the 30 minutes aimed at, and its peak memory was 16.0 GB in use (15.5 GB above the level before
the run), within 18 GB. `signoff run -j 6` takes `signoff/arapipecal.toml`, while the four short
configurations run one job at a time beside it. The three pipeline runs set the wall time. The run
ended `SIGNOFF OPEN` for `signoff/arapipecal.toml`, with every failing item in `signoff/pending`, and
`SIGNOFF PASS` for the comparator, the stage 1 OTA, the capacitor array and the crossings
configuration. Later clean-clone runs on commit 65d820d (documents only) and on commit 6e14a38 (the
settle bench's figure names) took 35 min 19 s and 36 min 39 s with the same peak memory, verdicts
and figures.

## Ports of adc_core

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, +-0.3 V a side at full scale |
| clk | in | 10 MHz clock, 50 % duty |
| rst | in | high clears every stage's phase swap and holds every stage in its sampling phase, with each OTA output reset to vcm |
| vcm, vrefp, vrefn | in | 0.9 V, 1.2 V and 0.6 V from the board (Vref = 0.6 V differential) |
| b1 to b10 | out | stage bits, high for s = +1; stage k resolves a sample (k - 1) half periods after stage 1 |
| ba, bb | out | bits of spares A and B |
| rm1 to rm10 | in | removal request of each stage: the next stage takes its bypass, and every later stage swaps phase at the end of its own amplify phase |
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
| model | Python (`model/arapipecal/model.py`) | stages as r = G x - s D + o plus a fitted cubic, with capacitor, comparator and OTA mismatch and noise; the ring's self-calibration, each stage's removal, four cases and return, the offset-term correction between path configurations and the 14-bit saturating encoder |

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
| `benches/` | ngspice decks and the command benches; `core.py` builds the core deck and the control schedule of any stage's removal, calibration cases and ring loads, `stage_runs.py` the stage decks that the pipeline and model benches share |
| `model/arapipecal/` | measurement code (stage parameters, weights, SNDR) and the model with background calibration |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the schedules and the model, planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
| `doc/` | review findings, design notes, the step study, the crossing tables and the layout pictures |
