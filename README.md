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

All figures are from the schematic and from one run of `.ci/run` (`signoff run
signoff/chodroop.toml`) in a fresh clone on 2026-12-20, with the benches named beside them. The
offset bench's figures are from a second such run, after its search windows were widened. A row marked open is on `signoff/pending` with its reason.

| Row | Limit | Corners | Figure | Bench | State |
|---|---|---|---|---|---|
| function_typical: conversions more than 1 LSB off, 121 MHz full-scale sine | 0 | tt | 0 | sine | met |
| function_corners: staircase conversions not equal to the ideal code | 0 | tt, ss_cold, ff_hot | 0, 0, 0 | staircase | met |
| power: AVDD at 250 MS/s, clocks included, ladder excluded | 2.6 mW | tt | 2.564 mW | sine | met |
| offset_trimmed: worst main-comparator offset after trim, 5 samples | 6 mV | all three | not measured | offset | open |
| dnl: worst \|DNL\| after trim, slow ramp, extracted slice | 0.5 LSB | all three | not measured | ramp | open |
| resolve_time: SR output valid after the sampling edge | 4 ns | ss_cold | 6.67 ns | resolve | open |
| supply_ripple: largest threshold shift, 50 mV 100 MHz on AVDD | 6 mV | tt, ss_cold, ff_hot | 5.39, 5.67, 4.88 mV | ripple | met |
| sndr_model, calibration_cycles, model_agreement | 24 dB, 1024 cycles, 0.2 LSB | all three | not built | model | open |
| logic_bench, logic_reset, flow_route, flow_setup_slack, flow_hold_slack | see the limits file | tt | not built | logic | open |
| speed_500msps (stretch): staircase errors at 500 MS/s | 0 | tt | 48 | staircase | printed only |
| offset_sigma_untrimmed (stretch): mean RMS offset before trim | 8 mV | tt, ss_cold, ff_hot | 6.27, 14.1, 11.0 mV | offset | printed only |

The project adds its own rows for the design review's findings:

| Row | Limit | Corners | Figure | Bench | State |
|---|---|---|---|---|---|
| hold_integrity: held P2 difference after gap A over its value at the end of PH2 | at least 0.9 | ff_hot | 0.999 | hold | met |
| trim_polarity, trim_step_min, trim_step_max, trim_range | no wrong sign, 1.5 to 3 mV, 46 mV | all three | stale decisions, see below | trim | open |
| interpolation_error: interpolated threshold against its neighbours' mean | 1 mV | all three | 1.64, 0.56, 1.99 mV | ripple | open |

Other figures of the same run: the sine gives 23.9 dB SNDR on the transistors (the model row is
separate), a window gain of 0.94 and an effective aperture of 0.835 ns before the sampling edge.
The trim array of the present P1 acts two to three conversions after a code change, so every
figure that needs a trimmed code is open. The design notes in `doc/failures/` describe each
failure met so far, and `doc/attempts/` records each attempt at a missed row.

Schematic here means leaf cells as transistors with junction areas and the hand-written levels with estimated wire loads. The wire estimates are plain capacitors standing for metal, marked as estimates where they stand; every designed capacitor is a kit MIM capacitor, and the plain resistors in the benches are the source impedances of the surroundings. No figure comes from a drawn or extracted layout yet, and none from the behavioural model, which is not built yet.

## Using it

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | netlists the leaf cells and runs the whole converter at the typical corner on a near-Nyquist sine, then prints the code of every conversion beside its ideal code |
| `make test` | runs the script tests and `signoff run signoff/chodroop.toml`, the project's sign-off |

`signoff` is a tool the project needs but does not contain. It runs the benches at the corners and mismatch samples of `signoff/chodroop.limits.toml` and judges every figure. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

The tools are ngspice, xschem, the SKY130 PDK in `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`. `.ci/run` installs the Python packages and the Debian packages it uses and then calls `make test`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: ladder, P1, P2, interpolating P2, latch, phase generator |
| `spice/` | hand-written levels: slice, core (one VIN a slice), top (joined VIN) |
| `benches/` | ngspice decks, their stimulus in `include/` and search scripts in `ngs/` |
| `scripts/chodroop_codes.py` | code streams: sampling, code errors, thresholds, DNL, sine fit |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review table, design failure notes, records of attempts at missed rows |

## Run time

A transient of the whole converter (about 1500 devices) costs 4 to 6 CPU seconds a conversion
in ngspice with KLU and device bypass, which is about twice the cost without them. The table
gives each bench's conversions and the CPU minutes of the CI run above (eight runs at a time on
eight cores).

| Bench | Circuit | Conversions a run | Runs | CPU minutes |
|---|---|---|---|---|
| sine | top | 69 | 1 | 7 |
| staircase | top | 69 | 3, and 1 at 500 MS/s | 24 |
| offset | core | 66 | 15 | 90 |
| ramp | top | 350 | 6 | 165 |
| resolve | top | 17 | 1 | 1.5 |
| ripple | core | 260 | 3 | 81 |
| trim | core | 80 | 3 | 17 |
| hold | top | 6 | 1 | 0.5 |

The whole run is about 390 CPU minutes and took about 62 minutes on eight cores, over the
60 minutes aimed at. On two cores it would take about 200 minutes, over CI's 120. To lower it
the searches were shortened (bisections of 6 to 9 steps, ramp from 0.805 to 1.194 V) and only
the decisions and the few nodes that a bench reads are saved. What remains is on the pending
list.
