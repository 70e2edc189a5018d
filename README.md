# chodroop

chodroop is a 4-bit, 250 MS/s flash ADC IP on SKY130 for the droop detector of an AI accelerator. It converts a 0.8 to 1.2 V copy of the divided core rail, driven through 200 ohm, into a 15-bit thermometer code every clock cycle (one LSB is 25 mV), and runs from a 1.62 to 1.98 V analog supply over -20 to 100 C.

There is no track-and-hold in front. Each of the eight main preamplifiers (P1) is a dynamic amplifier that integrates VIN minus its ladder tap onto its own output nodes during PH1 and then holds the result, so the first stage is the sampler. Fifteen second preamplifiers (P2) follow, eight fed directly and seven interpolating 2x between neighbouring P1, and each drives a StrongARM latch with an SR output. Every P1 carries a 6-bit binary-weighted reference-pair trim array and a break-before-make selector that ties its input to its own tap for calibration.

```
 VREFP 1.2 V --+
               ladder, 16 x 25 mV, res_high_po
 VREFN 0.8 V --+   | odd taps to P1, even taps as trim references
                   v
 VIN --200 ohm--> P1[1..8]   selector, lvt pair, trim array, drain switches
                   | XP/XN held on junction and wire capacitance
                   v
                  P2[1..15]  8 direct, 7 interpolating (one tail each half)
                   | YP/YN held
                   v
                  latch[1..15]  StrongARM + SR --> THERM[15:1]
 CLK --> phase generator --> PH1 PH2 RST1_B RST2_B LCLK LOGIC_CLK
```

## Results

All figures of the converter are from the schematic: leaf cells as transistors with junction
areas, the hand-written levels with their estimated wire loads. The slice is drawn (see "Drawn
slice"), but its extraction does not meet the converter's rows yet, so the converter benches
still simulate the schematic slice and no converter figure comes from an extracted layout. The
specification states the DNL and resolve rows on the extracted slice, and power is to hold with
the slice drawn, so those three are met on the schematic and fail on the extracted slice. The
model rows come from the behavioural model, with its parameters from block runs of the schematic
at the same corner. Each figure was printed by the bench named beside it in the sign-off run of
`.ci/run` in a fresh clone on 2026-12-21, on commit f75697d (`signoff run signoff/chodroop.toml`).
A row marked open is on `signoff/pending` with its reason.

| Row | Limit | Corners | Figure | Source | Bench | State |
|---|---|---|---|---|---|---|
| function_typical: conversions more than 1 LSB off, 121 MHz full-scale sine | 0 | tt | 0 | schematic | sine | met |
| function_corners: staircase conversions not equal to the ideal code | 0 | tt, ss_cold, ff_hot | 0, 0, 0 | schematic | staircase | met |
| power: AVDD at 250 MS/s, clocks and bias included, ladder excluded | 2.6 mW | tt | 2.12 mW | schematic | sine | met on the schematic; fails on the extracted slice |
| offset_trimmed: worst main-comparator offset after trim, 5 samples | 6 mV | tt, ss_cold, ff_hot | 3.91, 4.22, 4.22 mV | schematic | offset | met |
| dnl: worst \|DNL\| after trim, slow ramp, 2 samples | 0.5 LSB | tt, ss_cold, ff_hot | 0.20, 0.20, 0.15 LSB | schematic | ramp | met on the schematic; fails on the extracted slice |
| resolve_time: SR output valid after the sampling edge, steps 6 mV past the end thresholds found at the corner | 4 ns | ss_cold | 2.68 ns | schematic | resolve | met on the schematic; fails on the extracted slice |
| supply_ripple: largest threshold shift, 50 mV 100 MHz on AVDD | 6 mV | tt, ss_cold, ff_hot | 5.23, 5.23, 4.61 mV | schematic | ripple | met |
| sndr_model: model SNDR after trim, 121 MHz, worst of eight draws | at least 24 dB | tt, ss_cold, ff_hot | 25.82, 25.76, 25.31 dB | model | model | met |
| calibration_cycles: largest calibration of eight draws on the model bench | 1024 cycles | tt, ss_cold, ff_hot | 298, 298, 286 | model | model | met |
| model_agreement: model thresholds on a slow ramp against the transistors' | 0.2 LSB | tt, ss_cold, ff_hot | 0.12, 0.11, 0.15 LSB | model against the schematic | agreement | met |
| logic_bench: failed checks of the self-checking bench around the model | 0 | tt | 0 | logic and model | calbench | met |
| logic_reset: outputs unknown after reset, in Icarus | 0 | tt | 0 | logic | calbench | met |
| flow_route: routing violations of the calibration logic | 0 | tt | 0 | routed logic | flow | met |
| flow_setup_slack, flow_hold_slack: worst slack, slow and fast Liberty corners, 5% derate | at least 0 ns | tt | 0.057 ns setup, 0.225 ns hold | routed logic | flow | met |
| speed_500msps (stretch): staircase errors at 500 MS/s | 0 | tt | 0 | schematic | staircase | printed only, met |
| offset_sigma_untrimmed (stretch): mean RMS offset before trim | 8 mV | tt, ss_cold, ff_hot | 6.03, 6.11, 6.16 mV | schematic | offset | printed only |

The project adds rows for the design review's findings:

| Row | Limit | Corners | Figure | Source | Bench | State |
|---|---|---|---|---|---|---|
| hold_integrity: held P2 difference after gap A over its value at the end of PH2 | at least 0.9 | ff_hot | 0.9997 | schematic | hold | met |
| sine_memory: largest distance of a wrong decision from its threshold, no mismatch | 5 mV | tt, ss_cold, ff_hot | 2.10, 0.27, 1.98 mV | schematic | sine | met |
| trim_polarity: steps of the wrong sign | 0 | tt, ss_cold, ff_hot | 0, 0, 0 | schematic | trim | met |
| trim_step_min, trim_step_max: steps at codes 31 to 33 | 1.5 to 3 mV | tt, ss_cold, ff_hot | 1.53 to 2.03 mV | schematic | trim | met |
| trim_range: range from code 32 to either end | 46 mV | tt, ss_cold, ff_hot | 63.1, 58.0, 66.7 mV | schematic | trim | met |
| trim_settling: first conversion after a change from code 0 to 63 or back | 0.5 mV | tt, ss_cold, ff_hot | 1.03, 0.34, 0.34 mV | schematic | trim | open |
| interpolation_error: interpolated threshold against its neighbours' mean | 1 mV | tt, ss_cold, ff_hot | 0.64, 0.94, 0.76 mV | schematic | ripple | met |
| p1_gain_tap1, p1_gain_tap15: P1 gain at the end of PH1 | at least 4 | tt, ss_cold, ff_hot | 4.05 to 4.70 | schematic | pre1_block | met |
| p1_vin_load: VIN charge for a 10 mV step, over the step | 35 fF | tt, ss_cold, ff_hot | 33.1 to 33.9 fF | schematic | pre1_block | met |
| p1_source_start: source node movement in the first 200 ps of PH1 | 10 mV | tt, ss_cold, ff_hot | 0.9 to 7.7 mV | schematic | pre1_block | met |
| model_record_sndr: model SNDR on the sine bench's 64 conversions against the transistors' 26.02 dB | 0.5 dB | tt | 0.10 dB | model against the schematic | model | met |

The sine bench also prints its SNDR on the transistors by the four-parameter fit of
`scripts/chodroop_sndr.py`, 26.0, 26.1 and 25.8 dB at tt, ss_cold and ff_hot, and an effective
aperture of 0.86 to 0.90 ns before the sampling edge with a window gain of 0.96. The model's
SNDR on the same 64 conversions at tt is 26.1 dB. `doc/datasheet.rst` gathers every figure with
its source, the pins, the timing and the calibration procedure.
The design notes in `doc/failures/` describe each failure met so far, `doc/attempts/` records
each attempt at a missed row, `doc/crossed_corners.rst` the block benches at the crossings of the
specification's ranges, and `doc/bench_agreement.rst` the old and new decks of the testbenches
that were cut down.

## Drawn slice

![The drawn slice](doc/slice_layout.png)

`layout/chodroop_slice.tcl` draws the main-branch slice in Magic with the kit's device
generators, taking each device's size and nets from the leaf netlists in `build/`, so the
drawing cannot drift from the schematics. The devices stand in one row under one channel of
metal3 tracks, one track a net, packed over each net's extent, with a metal2 drop from every
terminal. P1's trim array is one diffusion of 128 fingers in common centroid, each bit's A and
B units mirrored about the middle, with a shorted dummy at each end; P1's input pair and the
latch pairs are A B B A units between dummies; the direct and interpolating P2 pairs are one
diffusion each with a gate for every finger, in common centroid. The output pairs (XP/XN, YP/YN,
P1's drains and gates) run on adjacent tracks of equal length with an empty track on either side.
The picture is made by `klayout -zz -r layout/slice_png.py` after `make layout`.

The slice is 693 um by 42 um (signoff's area figure is 28,900 um2), clean in KLayout's and Magic's DRC decks, and matches its schematic in LVS. `make layout` also
extracts it (capacitance only) and merges the parallel fingers into one instance with m, which
the slice's own sign-off simulates. Its row is the direct latch's decision time after a
full-scale step with 6 mV of overdrive, with phases from kit inverters, against 3.65 ns (4 ns
less the phase generator's 0.31 ns from CLK to PH1 at ss_cold): 2.19 to 2.29 ns on the schematic,
a wrong decision at every corner on the extracted slice. The converter benches still simulate the
schematic slice, because the drawing carries far more wiring on the nets that switch every
conversion than the power row leaves (about 140 fF a slice). `make balance` prints it by group,
and checks every matched pair against the switching nets:

| Switching nets of the drawn slice | Nets | Wiring | Energy a conversion, at each net's swing |
|---|---|---|---|
| Phase lines | 6 | 104.7 fF | 339 fJ |
| P1's local clocks | 5 | 140.7 fF | 445 fJ |
| P1's core | 8 | 126.1 fF | 186 fJ |
| Direct P2 | 6 | 73.2 fF | 138 fJ |
| Interpolating P2 | 7 | 119.9 fF | 183 fJ |
| Direct latch | 9 | 121.8 fF | 352 fJ |
| Interpolating latch | 9 | 104.2 fF | 304 fJ |
| Trim drains | 2 | 281.6 fF | 203 fJ |
| All | 52 | 1072 fF | 2149 fJ |

These figures are from the extraction of the present drawing (unchanged since commit b253d76),
by `make balance` on 2026-12-21. The same check finds 65 matched-pair imbalances (XP and XN
carry 14.76 and 16.09 fF). "Slice wiring too heavy for the converter" and "Attempts at the
extracted slice in the converter" give the figures of the converter on the extracted slice with
P1's local drivers widened, which are not shipped, and of the drawings tried since; the converter
on the extracted slice, the slice's decision row and the pair balance are on the pending list.

| Item of `signoff run signoff/chodroop_slice.toml` | Figure | Source |
|---|---|---|
| DRC, KLayout's deck and Magic's full rules | no violation | layout |
| LVS | 204 devices and 26 ports match | layout against `spice/chodroop_slice.spice` without its wire estimates |
| Extraction | 2448 fF of wiring, capacitance only | layout |
| decision_time, at most 3.65 ns | no value at tt, ss_cold and ff_hot (a wrong decision), open | extracted |
| decision_time on the schematic | 2.19, 2.29 and 2.19 ns at tt, ss_cold and ff_hot | schematic, the same configuration before the layout key was set |
| Layout fault `tests/faults/slice_trim_drain.patch` | caught by LVS | layout |

The first four and the fault are from the sign-off run of `.ci/run` on 2026-12-21; the
schematic figures are from a run of the same configuration earlier that day.

## Model and calibration logic

`model/chodroop_model.sv` is the converter in real numbers: the ladder with its span narrowed by
the ladder current through the reference sources, eight P1 with their offsets and signed trim
steps, fifteen comparators with their P2 offsets, the interpolation error, noise, the window and
aperture, the hold leak and the memory of the previous sample. The `model` bench takes every
parameter from block runs of the schematic at the same corner (the P1 and P2 block benches, the
ladder bench and a .noise run of P1), draws offsets with fixed seeds from a sigma written over the
kit's mismatch coefficients and the netlist's device areas, runs the calibration logic on the model
in Icarus and then a 4096-conversion sine near Nyquist, eight draws a corner. The `agreement`
bench compares the model's thresholds on a slow ramp with a threshold search on the transistors
(the ripple bench's quiet pass), both without mismatch at code 32.

`rtl/chodroop_cal.sv` is the foreground calibration. It walks each main comparator from code 32
in steps of four and then one, on LOGIC_CLK divided by two, and drops two decisions after every
step so that it never acts on a decision of the old code, even when a new code reaches P1 a
conversion late. `model/chodroop_calbench.sv` checks it around the noiseless model: offsets inside
and beyond the trim range, start in both divider phases, a TRIM path slowed by 2.6 ns with every
step checked against the present code's decision, and a reset in the middle of a walk.
`flow/run.sh` takes it through the stock OpenROAD flow on sky130hd with LOGIC_CLK at 250 MHz and
the divided clock as a generated clock, and times it at the kit's ss_n40C_1v60 and ff_n40C_1v95
views with a 5% derate. The slow view is the cold one because it bounds the converter's ss_cold
corner at 1.62 V.

## Power by block

The converter's AVDD power at tt is 2.12 mW in the `sine` bench (schematic) of the sign-off run,
under the 2.6 mW of the power row. Each block's own share is from its block testbench at tt,
250 MS/s, with the loads it has in the converter, run by
`signoff sim signoff/chodroop.toml BENCH --corner tt` on 2026-12-21.

| Block | Energy a conversion | Power | Bench |
|---|---|---|---|
| Eight P1, with their trim arrays, trim tails and tail bias | 8 x 263 fJ | 0.53 mW | pre1_block |
| Fifteen P2 (the dummy is held off) | 15 x 69 fJ | 0.26 mW | pre2_block |
| Fifteen latches, a decision that toggles every conversion | 15 x 130 fJ | 0.49 mW | latch_block |
| Phase generator, its buffers and the clock wiring estimates | 3.8 pJ | 0.95 mW | phase_block |

The sum, 2.23 mW, is above the converter's figure mainly because the latch figure is for a
decision that toggles every conversion, which few latches do on a sine.

Most of the power is switched charge. Two currents flow in every phase:

| DC current | Value at tt | Where |
|---|---|---|
| Tail bias | 1 uA a P1, 8 uA from the BIAS source | a diode in each P1, mirrored by its tail (17 units) and trim tail |
| Trim tail | about 21 uA a P1 in PH1 and 17 uA in hold, about 0.3 mW for the eight | 22 units of the bias mirror under each trim array |

The gap timers' pull-ups also conduct against their detectors for the length of each gap. P1's
own tail and the P2 tails conduct only in their evaluate phases. Three ways of giving back power
for the drawn wiring were tried and not kept, because each moved a row that was met (see
"Attempts at the power row"): the trim tail switched with P1's tail, and a phase generator with
LOGIC_CLK gated by a LOGIC_EN pin and rebuilt gap timers, with smaller P2 resets and an output
equalizer (2.04 mW at tt).

## Using it

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | checks the Python packages of `requirements.txt` and installs them with pip if one is missing, netlists the leaf cells and runs the whole converter at the typical corner on a near-Nyquist sine (about 6 minutes of one core), then prints the code of every conversion beside its ideal code and says what a code one off means |
| `make test` | draws and extracts the slice, runs the script tests, then `signoff run` on `signoff/chodroop_slice.toml` and `signoff/chodroop.toml`, the project's sign-off |

`signoff` is a tool the project needs but does not contain. It runs the benches at the corners and mismatch samples of `signoff/chodroop.limits.toml` and judges every figure, and for the drawn slice it also runs DRC, LVS and the extraction. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

`make -j5 crossed` runs every block testbench at the crossed corners outside CI (see
`doc/crossed_corners.rst`).

The tools are ngspice, xschem, Magic, KLayout, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` (with OpenROAD and Yosys), the SKY130 PDK in `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`. `.ci/run` installs the Python packages and the Debian packages it uses and then calls `make test`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: ladder, P1, P2, interpolating P2, latch, phase generator |
| `spice/` | hand-written levels: slice, core (one VIN a slice), top (joined VIN) |
| `layout/` | the slice's Magic script and the script for its picture |
| `benches/` | ngspice decks, their stimulus in `include/` and search scripts in `ngs/` |
| `scripts/chodroop_codes.py` | code streams: sampling, code errors, thresholds, DNL, sine fit |
| `scripts/chodroop_sndr.py` | SNDR of code records by a four-parameter sine fit, worst over the records |
| `scripts/chodroop_plots.py` | the datasheet's plots, from the run folders of a sign-off run |
| `model/` | the behavioural model, its bench (calibration and a sine record) and the calibration logic's self-checking bench |
| `rtl/` | the foreground calibration logic |
| `flow/` | the OpenROAD flow script for the calibration logic on sky130hd |
| `scripts/merge_parallel.py` | merges the extracted slice's parallel fingers into instances with m |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `crossed/` | configuration of the crossed corners, run by `make -j5 crossed` outside CI |
| `tests/` | script tests, their known-answer cases in `cases/`, planted faults in `faults/` |
| `doc/` | design review table, design failure notes, records of attempts at missed rows, crossed corners, old and new testbench decks |

## Run time

A transient of the whole converter (about 1700 devices) costs 5 to 9 CPU seconds a conversion
in ngspice with KLU and device bypass, more when all eight cores are busy. The table gives each
bench's conversions and its CPU minutes in the sign-off run of the commit that added the model
(59 minutes in all, with the benches in the old order), on eight cores; the resolve line is from
its own run at ss_cold on 2026-12-21.

| Bench | Circuit | Conversions a run | Runs | CPU minutes | Longest run |
|---|---|---|---|---|---|
| ramp | top | 223 | 6 | 112 | 19 min |
| offset | core | 50 | 15 | 65 | 4 min |
| ripple | core | 165 | 3 | 60 | 20 min |
| trim | core | 116 | 3 | 29 | 9 min |
| agreement | ripple's quiet pass on the core, P2 and ladder block runs, model ramp | about 60 | 3 | 26 | 8 min |
| model | P1, P2 and ladder block runs, .noise, Icarus; the transistor sine at tt | 69 at tt | 3 | 19 | 10 min |
| sine | top | 69 | 3 | 17 | 6 min |
| staircase | top | 36 | 3, and 1 at 500 MS/s | 13 | 3 min |
| pre1_block | P1 with its loads | 3 | 3 | 5 | 1 min |
| flow | OpenROAD on two threads | none | 1 | 5 (wall) | 5 min |
| resolve | top | 44 | 1 | 3 | 3 min |
| hold | top | 6 | 1 | 0.7 | 0.7 min |
| calbench | Icarus | none | 1 | under 0.1 | seconds |

The last sign-off run, of `.ci/run` in a fresh clone on commit f75697d on 2026-12-21, took
36 minutes from start to end: about a minute for the slice's own sign-off, 31 minutes for the
converter's benches and 4 minutes for the three planted faults of the converter. The locked rows
now list the longest benches first, and the runs start in that order, so the ripple, ramp and
model runs no longer start late. Runs before this one, with the benches in the old order, took
48 to 62 minutes. That is still over the 30 minutes that the specification aims at, and it stays
on the pending list. On two cores the
run would take about 190 minutes.
