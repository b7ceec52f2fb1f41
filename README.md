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

RESULTS_TABLE

## Sign-off

The project is judged by `signoff`, a tool that this project needs and does not contain. It must be on
the PATH, with the SKY130 kit under `$PDK_ROOT`, ngspice and xschem. Only a run of
`signoff run signoff/arapipecal.toml` whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item listed in `signoff/pending`, which names each row not yet met
with its figure, and each part of the specification not yet built.

## Use

| command | what it does |
|---|---|
| `make tt` | netlists the schematics and runs the pipeline bench at the typical corner |
| `make check` | netlists, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make test` | the unit tests of the measurement code alone |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | stages and the converter core as SPICE subcircuits |
| `benches/` | ngspice decks and the command benches |
| `model/arapipecal/` | measurement code: stage parameters, weights, bit alignment, SNDR |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | review findings and design notes |
