"""Agreement bench: the model's thresholds over a slow ramp against the transistors' at this corner."""

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

LSB_MV = 25.0
RAMP_CONVERSIONS = 4000


def ramp_thresholds(text):
    """Thresholds in mV from their taps on a rising ramp of equal steps, by the ramp bench's rule.

    Each line holds the sampled level in V and the fifteen decisions, THERM[15] first.
    """
    levels, bits = [], []
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or len(fields[1]) != 15 or set(fields[1]) - {"0", "1"}:
            raise model.BenchError(f"ramp record: {line!r} is not a level and fifteen decisions")
        levels.append(float(fields[0]))
        bits.append([int(bit) for bit in reversed(fields[1])])
    if len(levels) < 3:
        raise model.BenchError("ramp record: too short")
    try:
        step = (levels[-1] - levels[0]) / (len(levels) - 1)
        thresholds = model.chodroop_codes.thresholds_from_ramp(levels, bits, step=step)
    except model.chodroop_codes.DataError as error:
        raise model.BenchError(f"ramp record: {error}")
    return [float(1000 * (threshold - 0.8) - LSB_MV * number) for number, threshold in enumerate(thresholds, start=1)]


def model_thresholds(work, plusargs):
    run_args = ["vvp", "-n", "model_tb", "+calibrate=0", "+ramp=1", f"+conversions={RAMP_CONVERSIONS}",
                "+ramp_from=0.8", "+ramp_to=1.2", "+noise_mv=0", "+mismatch=0", "+codes=ramp.txt", *plusargs]
    model.run(run_args, work, work / "model_ramp.log")
    return ramp_thresholds((work / "ramp.txt").read_text())


def worst_error_lsb(modelled, transistor):
    """The largest distance between matching thresholds, in LSB."""
    if len(modelled) != 15 or len(transistor) != 15:
        raise model.BenchError("fifteen thresholds are needed on each side")
    return max(abs(a - b) for a, b in zip(modelled, transistor)) / LSB_MV


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (work / ".spiceinit").write_text(model.SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # the second preamplifiers' offsets and interpolation error at this corner
    p2 = model.block_run(work, (ROOT / "benches/pre2_block.sp").read_text(), "pre2_block", header, netlist,
                         ["a1", "interp_error_mv", "offset_direct_mv", "offset_interp_mv"])

    ladder = model.block_run(work, (ROOT / "benches/ladder_block.sp").read_text(), "ladder_block", header,
                             netlist, ["ladder_current_ua"])

    # transistor thresholds, code 32 and no mismatch: the ripple bench's quiet pass alone
    deck = (ROOT / "benches/ripple.sp").read_text()
    deck = deck.replace(".include include/", f".include {ROOT}/benches/include/")
    if "let passes = 2" not in deck:
        raise model.BenchError("the ripple deck has no line 'let passes = 2' to shorten")
    deck = deck.replace("let passes = 2", "let passes = 1")
    names = [f"threshold_error_mv_{number}" for number in range(1, 16)]
    found = model.block_run(work, deck, "thresholds", header, netlist, names)
    transistor = [found[name] for name in names]

    sources = [ROOT / "model/chodroop_model_tb.sv", ROOT / "model/chodroop_model.sv", ROOT / "rtl/chodroop_cal.sv"]
    model.run(["iverilog", "-g2012", "-o", "model_tb", *map(str, sources)], work, work / "iverilog.log")
    plusargs = [f"+ladder_ua={ladder['ladder_current_ua']:.6g}",
                f"+direct_mv={p2['offset_direct_mv'] / p2['a1']:.6g}",
                f"+interp_mv={p2['offset_interp_mv'] / p2['a1'] + p2['interp_error_mv']:.6g}"]
    modelled = model_thresholds(work, plusargs)

    for number, (mine, theirs) in enumerate(zip(modelled, transistor), start=1):
        print(f"threshold_{number}: model {mine:+.3f} mV, transistors {theirs:+.3f} mV")
    print(f"threshold_error_max_lsb = {worst_error_lsb(modelled, transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, OSError, KeyError, ValueError) as error:
        print(f"agreement: {error}")
        sys.exit(1)
