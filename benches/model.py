"""Model bench: block runs at this corner, then calibration and a near-Nyquist sine on the model."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))
import chodroop_codes  # noqa: E402
import chodroop_sndr  # noqa: E402

# threshold mismatch of the kit's devices, mV um (sw_mm_vth0 in the kit's global model file)
AVT_NFET = 3.356
AVT_NFET_LVT = 5.456
AVT_PFET = 5.856

# the record: a coherent sine near Nyquist, 1983 cycles in 4096 conversions (121.0 MHz)
CONVERSIONS = 4096
CYCLES = 1983
DRAWS = 8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def run(command, cwd, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def block_run(work, deck_text, name, header, netlist, required):
    """Run one block deck at this corner with the sign-off's models and cells."""
    lines = deck_text.splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    text = run(["ngspice", "-b", path.name], work, work / f"{name}.log")
    found = figures(text)
    missing = [key for key in required if key not in found or not math.isfinite(found[key])]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {name}.log")
    return found


def subckt_devices(netlist, cell):
    """Device name -> (W, L, m) of one subcircuit in a SPICE netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    devices = {}
    for line in body.group(0).splitlines():
        if not line.startswith("X"):
            continue
        params = dict((k.lower(), v) for k, v in re.findall(r"(\w+)=(\S+)", line))
        if "w" in params and "l" in params:
            devices[line.split()[0]] = (float(params["w"]), float(params["l"]), float(params.get("m", 1)))
    return devices


def pair_sigma(avt, width, length):
    return math.sqrt(2) * avt / math.sqrt(width * length)


# P1 in PH1 with its outputs held by noiseless loads: input-referred noise over the window's
# noise bandwidth, 1/(2 T)
NOISE_DECK = """chodroop P1 noise estimate
vavdd avdd 0 {{vdd}}
vph1 ph1 0 {{vdd}}
vrst rst1_b 0 {{vdd}}
vcal cal 0 0
vt5 trim5 0 {{vdd}}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtap tap 0 0.975
vhi tref_hi 0 1.0
vlo tref_lo 0 0.95
vin vin 0 dc 0.975 ac 1
ibias avdd vbias 1u
rlp xp avdd {load} noisy=0
rln xn avdd {load} noisy=0
xdut vin tap tref_hi tref_lo trim5 trim4 trim3 trim2 trim1 trim0 cal ph1 rst1_b vbias xp xn avdd 0
+ chodroop_pre1
.control
op
let cm = (v(xp) + v(xn))/2
echo "output_cm = $&cm"
noise v(xp,xn) vin dec 20 100k {bandwidth}
setplot noise2
let noise_uv = inoise_total*1e6
echo "input_noise_uv = $&noise_uv"
.endc
.end
"""


def transistor_sine(work, header, netlist):
    """The sine bench's record on transistors: its SNDR and the time of its first judged edge."""
    deck = (ROOT / "benches/sine.sp").read_text().replace(".include include/", f".include {ROOT}/benches/include/")
    block_run(work, deck, "sine", header, netlist, ["avdd_power_mw"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fs = float(os.environ["SIGNOFF_FS"])
    try:
        result = chodroop_codes.run_sine(str(work), vdd, fs, 31, 64)
        columns = chodroop_codes.read_wrdata(str(work / "sine.txt"), ["time", "ph1"])
    except chodroop_codes.DataError as error:
        raise BenchError(f"sine record: {error}")
    falls = chodroop_codes.crossings(columns["time"], columns["ph1"], vdd / 2, -1)
    return result["sndr_db"], falls[-65], 1 / fs


def summary(sndr, cycles):
    """The figures of the draws: the lowest SNDR and the longest calibration."""
    if not sndr or len(sndr) != len(cycles):
        raise BenchError("no draw, or draws without both figures")
    return min(sndr), max(cycles)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (work / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # block runs
    p1 = block_run(work, (ROOT / "benches/pre1_block.sp").read_text(), "pre1_block", header, netlist,
                   ["gain_tap1", "gain_tap15", "trim_step_min_mv", "trim_step_max_mv", "aperture_ns",
                    "hold_leak_mv", "memory_input_mv"])
    p2 = block_run(work, (ROOT / "benches/pre2_block.sp").read_text(), "pre2_block", header, netlist,
                   ["a2", "a2i", "interp_error_mv", "offset_direct_mv", "offset_interp_mv"])
    ladder = block_run(work, (ROOT / "benches/ladder_block.sp").read_text(), "ladder_block", header, netlist,
                       ["ladder_current_ua"])
    a1 = (p1["gain_tap1"] + p1["gain_tap15"]) / 2
    # the window spans PH1, read from the block run's own edge measures
    edges = dict(re.findall(r"^(m_tf|m_tr)\s+=\s+(\S+)", (work / "pre1_block.log").read_text(), re.M))
    if set(edges) != {"m_tf", "m_tr"}:
        raise BenchError("pre1_block.log: no PH1 edges (m_tf, m_tr)")
    window_ns = (float(edges["m_tf"]) - float(edges["m_tr"])) * 1e9
    if not 0 < p1["aperture_ns"] - window_ns / 2 < p1["aperture_ns"]:
        raise BenchError(f"window of {window_ns:.3f} ns does not fit before the sampling edge")
    noise = block_run(work, NOISE_DECK.format(load="20k", bandwidth=f"{0.5 / (window_ns * 1e-9):.4g}"),
                      "noise", header, netlist, ["input_noise_uv", "output_cm"])

    # offsets from the device areas and the stage gains
    pre1 = subckt_devices(netlist, "chodroop_pre1")
    pre2 = subckt_devices(netlist, "chodroop_pre2")
    pre2i = subckt_devices(netlist, "chodroop_pre2i")
    latch = subckt_devices(netlist, "chodroop_latch")
    step = (p1["trim_step_min_mv"] + p1["trim_step_max_mv"]) / 2
    w, l, _ = pre1["XMIN"]
    sigma_pair = pair_sigma(AVT_NFET_LVT, w, l)
    units = [pre1[name] for name in pre1 if re.match(r"XM[0-5][AB]$|XMF[AB]$", name)]
    unit_count = sum(m for _, _, m in units)
    unit_w, unit_l, _ = units[0]
    sigma_unit = AVT_NFET_LVT / math.sqrt(unit_w * unit_l)
    # each unit's gm over the pair's gm is about the step over 100 mV
    sigma_trim = step / 100 * sigma_unit * math.sqrt(unit_count)
    # PMOS common-mode returns: 2 uA each at a gm/Id of about 10, against 0.4 uA a code
    cm_w, cm_l, _ = pre1["XMCMP"]
    sigma_cm = pair_sigma(AVT_PFET, cm_w, cm_l) * 1e-3 * 2e-6 * 10 / 0.4e-6 * step
    sigma_p1 = math.sqrt(sigma_pair**2 + sigma_trim**2 + sigma_cm**2)
    sigma_p2 = pair_sigma(AVT_NFET, *pre2["XM1"][:2])
    sigma_p2i = pair_sigma(AVT_NFET, 2 * pre2i["XM1"][0], pre2i["XM1"][1])
    sigma_latch = pair_sigma(AVT_NFET, *latch["XM1"][:2])
    sigma_direct = math.hypot(sigma_p2 / a1, sigma_latch / (a1 * p2["a2"]))
    sigma_interp = math.hypot(sigma_p2i / a1, sigma_latch / (a1 * p2["a2i"]))
    # relative current error of one trim unit at a gm/Id of about 10
    sigma_bit = 10 * sigma_unit * 1e-3 / math.sqrt(2)

    params = {
        "ladder_ua": ladder["ladder_current_ua"],
        "window_ps": window_ns * 1e3,
        "aperture_ps": p1["aperture_ns"] * 1e3,
        "a1": a1,
        "step_mv": step,
        "noise_mv": noise["input_noise_uv"] * 1e-3,
        "sigma_p1_mv": sigma_p1,
        "sigma_pd_mv": sigma_direct,
        "sigma_pi_mv": sigma_interp,
        "sigma_bit": sigma_bit,
        "direct_mv": p2["offset_direct_mv"] / a1,
        "interp_mv": p2["offset_interp_mv"] / a1 + p2["interp_error_mv"],
        # previous sample 0.375 V away in the block run, hold ramp of 0.2 V
        "memory": p1["memory_input_mv"] * 1e-3 / 0.375,
        "leak": p1["hold_leak_mv"] * 1e-3 / a1 / 0.2,
    }
    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    print(f"offset_sigma_mv = {math.hypot(sigma_p1, sigma_direct):.4g}")

    # calibration and the sine record, one fixed seed a draw
    sources = [ROOT / "model/chodroop_model_tb.sv", ROOT / "model/chodroop_model.sv", ROOT / "rtl/chodroop_cal.sv"]
    run(["iverilog", "-g2012", "-o", "model_tb", *map(str, sources)], work, work / "iverilog.log")
    plusargs = [f"+{key}={value:.9g}" for key, value in params.items()]
    cal_cycles = []
    sndr = []
    for draw in range(1, DRAWS + 1):
        codes = work / f"codes_{draw}.txt"
        text = run(["vvp", "-n", "model_tb", f"+seed={draw}", f"+conversions={CONVERSIONS}", f"+cycles={CYCLES}",
                    "+amplitude=0.2", f"+codes={codes.name}", *plusargs], work, work / f"model_{draw}.log")
        found = figures(text)
        if "cal_cycles" not in found:
            raise BenchError(f"draw {draw}: no cal_cycles in model_{draw}.log")
        cal_cycles.append(int(found["cal_cycles"]))
        record = [int(token) for token in codes.read_text().split()]
        if len(record) != CONVERSIONS:
            raise BenchError(f"draw {draw}: {len(record)} codes, {CONVERSIONS} expected")
        sndr.append(chodroop_sndr.sndr_db(record, CYCLES))
        print(f"draw_{draw}: cal_cycles = {cal_cycles[-1]}, sat = {int(found.get('sat_count', -1))}, "
              f"sndr {sndr[-1]:.2f} dB")
    print(f"sndr_{round(250 * CYCLES / CONVERSIONS)}mhz_db = {sndr[0]:.4f}")
    worst_sndr, longest = summary(sndr, cal_cycles)
    print(f"sndr_db = {worst_sndr:.4f}")
    print(f"cal_cycles = {longest}")

    # SNDR against input frequency on the first draw, for the datasheet
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        for cycles in (257, 769, 1283, 1793):
            codes = work / f"codes_f{cycles}.txt"
            run(["vvp", "-n", "model_tb", "+seed=1", f"+conversions={CONVERSIONS}", f"+cycles={cycles}",
                 "+amplitude=0.2", f"+codes={codes.name}", *plusargs], work, work / f"model_f{cycles}.log")
            record = [int(token) for token in codes.read_text().split()]
            megahertz = round(250 * cycles / CONVERSIONS)
            print(f"sndr_{megahertz}mhz_db = {chodroop_sndr.sndr_db(record, cycles):.4f}")

    # the sine bench's 64 conversions at tt, on transistors and on the model at the same instants,
    # both with no mismatch, no noise and code 32
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        measured, first_edge, period = transistor_sine(work, header, netlist)
        # the model records from its fifth sampling edge after the sine starts
        phase_ps = (first_edge - 5 * period) * 1e12
        still = [arg for arg in plusargs if not arg.startswith(("+noise_mv=", "+mismatch="))]
        run(["vvp", "-n", "model_tb", "+calibrate=0", "+conversions=64", "+cycles=31", "+amplitude=0.2",
             f"+phase_ps={phase_ps:.3f}", "+noise_mv=0", "+mismatch=0", "+codes=codes_record.txt", *still],
            work, work / "model_record.log")
        record = [int(token) for token in (work / "codes_record.txt").read_text().split()]
        modelled = chodroop_sndr.sndr_db(record, 31)
        print(f"sndr_transistor_db = {measured:.4f}")
        print(f"sndr_record_db = {modelled:.4f}")
        print(f"sndr_error_db = {abs(modelled - measured):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError, chodroop_sndr.RecordError) as error:
        print(f"model: {error}")
        sys.exit(1)
