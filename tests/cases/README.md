# Test cases

Every `.txt` file here is written by `make_cases.py` in this folder: ramps with known thresholds
(`ramp_*.txt`, one level and fifteen decisions a line; the `ramp_windowed*` ones step slowly only
around each nominal threshold, as the ramp bench does, and one of them has a threshold outside its
slow window) and wrdata-style records of sixteen
conversions (`staircase_*.txt`), two of them with decisions made wrong on purpose.
`staircase_garbled.txt` holds a field that is not a number. Rerun the script after changing a case.

The `extracted_*.spice` files are written by hand for `scripts/merge_parallel.py`: parallel
fingers with known junction areas, a parameter without a value, and a subcircuit without its end.
