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

RESULTS_TABLE

Every figure above is from the schematic: leaf cells as transistors with junction areas, the hand-written levels with estimated wire loads. None is from a drawn or extracted layout yet, and none from the behavioural model.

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

RUNTIME_TABLE
