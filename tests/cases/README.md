# Test cases

Every `.txt` file here but the `sine_*.txt` ones is written by `make_cases.py` in this folder: ramps
with known thresholds (`ramp_*.txt`, one level and fifteen decisions a line; the `ramp_windowed*`
ones step slowly only around each nominal threshold, as the ramp bench does, and one of them has a
threshold outside its slow window) and wrdata-style records of sixteen conversions
(`staircase_*.txt`), two of them with decisions made wrong on purpose. `staircase_garbled.txt` holds
a field that is not a number. Rerun the script after changing a case.

The `sine_*.txt` records for `scripts/chodroop_sndr.py` are written by `make_sine_cases.py`,
which says so in their first line. They hold full-scale sines through an ideal 4-bit quantiser
(61 cycles in 1024 codes, and 31 in 64 as on the sine bench), the 1024-code one with 32 codes one
off, and short bad records: too few codes, a fraction, a word, and codes of 16 and -1.

The `extracted_*.spice` files are written for the tests of `scripts/merge_parallel.py`: parallel
fingers with known junction areas, two fingers of unequal areas with one written source for drain,
a parameter without a value, and a subcircuit without its end.

The `pair_*.spice` extractions and the `pair_nets*.txt` lists are written for the tests of
`scripts/pair_balance.py`. One pair AP/AN and one switching pair OP/ON are drawn as a mirror in
`pair_balanced.spice`, 0.15 fF apart on one switching net and 1.5% apart in total. Each other case
says in its first line what it changes: 0.25 fF more on CLK on either side, 2.5% more wiring on
either side, a broken mirror, a missing net and a garbled value. `pair_nets_garbled.txt` has a
switching net without its swing.

The `model_ramp_*.txt` records for the model and agreement benches are written by
`make_model_cases.py`: a 1 mV ramp with every direct threshold 2.5 mV above its tap and every
interpolated one 1.5 mV below, and three bad records (a comparator that turns low again, a line
of fourteen decisions, and the ramp run downwards). `model_netlist.spice` is written for the tests of
the model bench's device reader.

The run folders `run_sine/` and `run_ramp_mid/`, `run_ramp_low/` hold wrdata records as the sine
and ramp testbenches write them, made by `make_run_cases.py`, which says so in their first line.
The sine record samples a 31-cycle full-scale sine 0.85 ns before each fall of PH1, discharges
P1's outputs at a constant current over PH1 (so the window's centre lies 0.8 ns before its end),
and makes judged conversions 2 and 34 two codes high and 11 and 43 one code low. Each pair lies
half a record apart, so that its errors cancel in the aperture fit. The ramp records park the
input for six conversions at 1.0 V, or at 0.8195 V just above the ramp's first level, and then
step through the ramp bench's levels, with thresholds 2 and 5 raised by 2 and 3 mV and 11 and 14
lowered by 6 and 2.2 mV.
