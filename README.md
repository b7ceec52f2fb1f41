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

Every figure is from the schematic (transistors, kit models, junction areas, estimated wire loads)
unless marked otherwise. No block is drawn yet, so no figure is extracted. The runs are named in the
last column.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| SNDR, 32-sample coherent record, 13/32 fs, -1 dBFS (pipeline.sndr_db) | >= 40 dB | 57.36 | 56.34 | 54.33 | met on the schematic; stage 1 not yet extracted |
| SFDR of the same record (pipeline.sfdr_db) | printed | 62.44 | 60.81 | 60.11 | |
| power, all twelve stages, clocks and bias (pipeline.power_mw) | <= 14 mW at tt | 3.75 | 2.39 | 5.86 | met |
| residue settling 40 ns into amplify, next-stage and ring-bus loads (settle.error_pct) | <= 0.1 % | 0.0078 | 0.0105 | 0.0069 | met |
| OTA loop phase margin, worst of four configurations (ota.phase_margin_deg) | >= 60 deg | 67.9 | 67.9 | 67.6 | met |
| OTA CMFB loop phase margin (ota.cm_phase_margin_deg) | >= 45 deg | 82.1 | 80.0 | 84.1 | met |
| comparator offset sigma, 30 fixed-seed samples (comparator.offset_mv) | <= 6 mV | 2.49 | | | met |
| bias start after the supply ramp, 1 us and 100 us ramps (bias.start_us) | <= 10 us | 0.275 | 0.320 | 0.175 | met |
| bias current against a conducting start (bias.current_error_pct) | <= 2 % | 0.0026 | 0.0024 | 0.0032 | met |
| stage 3 out and back, codes against ten stages (removal.code_error_lsb) | <= 2 LSB at tt | 0.76 | | | met |
| samples lost or doubled on that path change (removal.misplaced_samples) | 0 at tt | 0 | | | met |
| clock non-overlap (clock.nonoverlap_ns) | 1 to 2.5 ns | 1.63 | 2.10 | 1.35 | met |
| early-phase lead (clock.early_lead_ns) | 0.5 to 1 ns | 0.68 | 0.79 | 0.60 | met |
| phase swap sequence errors (clock.swap_errors) | 0 | 0 | 0 | 0 | met |
| bootstrap on-resistance (bootstrap.ron_max_ohm) | <= 150 ohm | 107 | 104 | 114 | met |
| bootstrap largest device voltage (bootstrap.stress_max_v) | <= 1.95 V | 1.85 | 1.87 | 1.93 | met |
| model rows, calibrated SNDR and SFDR, logic rows | see the specification | | | | not built, in `signoff/pending` |

Forced-bit stage runs at tt give G = 1.8977, 1.8980 and 1.8979 and D = 539.35, 539.37 and 539.36 mV
for stage 1, stage 2 and the unit stage, with output offsets below 0.1 mV (no mismatch). The
pipeline bench took 26.9 minutes at tt, 27.7 at ss_cold and 25.9 at ff_hot, and the removal bench
17.2 minutes at tt. The removal bench takes stage 3 out after sample 6, hands that sample's residue
to the ring, converts samples 7 to 11 on nine stages and returns stage 3. The handed-over sample lies
0.76 LSB from the ten-stage code, the nine-stage samples within 0.38 LSB.

Every figure above was printed by `signoff sim signoff/arapipecal.toml BENCH --corner CORNER` on the
sources of commit fca5519 (the comparator with its 30 mismatch samples, the other rows without
mismatch). The devices are silent in transient, so no figure includes noise. One run of `.ci/run`
on a clean clone of commit d5754fc, with an empty HOME, ended `SIGNOFF OPEN` after 25 minutes of
benches, and its worst figure of each row equals the worst of the table (for example SNDR 54.33 dB at
ff_hot, settling 0.0105 % at ss_cold).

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
| ota_s1, ota_s2, ota_unit | xschem (ota_s1 drawn) | NMOS-input folded cascode, switched-capacitor CMFB, output reset to vcm while sampling, own bias from a 10 uA reference with diode cascode biases |
| mdac_s1, mdac_s2, mdac_unit | xschem | Cs = 9 and Cf = 10 MIM units a side, top- and bottom-plate switches, DAC, zero and reference switches, bit and mode decode; mdac_s2 also drives its bypass switches |
| cap_array_s1 | xschem, drawn | stage 1's 38 MIM units, common centroid inside a ring of dummies |
| comparator | xschem, drawn | StrongARM with output buffers that switch only on a resolved decision, and a NOR latch |
| bootstrap_switch | xschem | stage 1 sampling switch, one boosted gate for the Cs and Cf switches |
| bootstrap_bypass | xschem | half-size copy of bootstrap_switch, through which stage 2 samples the input while stage 1 is out |
| clock_gen | xschem | non-overlapping p1 and p2 with early phases |
| phase_sel | xschem | per-stage phase swap latched at the end of the stage's own amplify phase, and the reset hold |
| bias | xschem | constant-gm reference with start-up and twelve 10 uA outputs |
| inmux, tgate2 | xschem | stage input multiplexer (normal or bypass; in stage 2 the comparator's only) and ring-bus tap |
| stage_s1, stage_s2, stage_unit | SPICE | one stage of each kind |
| adc_core | SPICE | ten stages, two spares as the ring, ring bus, clock generator and bias |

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
| `signoff/ota_s1.toml` | analog | the drawn stage 1 OTA: DRC, LVS and its systematic offset |
| `signoff/cap_array_s1.toml` | analog | the drawn capacitor array: DRC, LVS, its Cs/Cf ratio and the match between its sides |

`benches/crossings.toml` and `benches/mismatch.toml` serve the longer runs outside CI.

## Use

| command | what it does |
|---|---|
| `make tt` | netlists the schematics and runs the pipeline bench at the typical corner |
| `make check` | netlists the schematics, draws the layout, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make test` | the unit tests of the measurement code alone |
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
| `benches/` | ngspice decks and the command benches |
| `model/arapipecal/` | measurement code: stage parameters, weights, bit alignment, SNDR |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | review findings, design notes, the step study, the crossing tables and the layout pictures |
