"""Calibration logic bench: the self-checking bench around the model, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SOURCES = ["model/chodroop_calbench.sv", "model/chodroop_model.sv", "rtl/chodroop_cal.sv"]
FIGURES = ["failures", "reset_unknown_outputs"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/calbench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(work / "calbench"), *[str(ROOT / s) for s in SOURCES]],
                              capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        print("calbench: the bench does not compile")
        return 1
    ran = subprocess.run(["vvp", "-n", str(work / "calbench")], capture_output=True, text=True, cwd=work)
    print(ran.stdout + ran.stderr, end="")
    found = dict(re.findall(r"^(\w+) = (\d+)$", ran.stdout, re.M))
    missing = [name for name in FIGURES if name not in found]
    if ran.returncode != 0 or missing:
        print(f"calbench: the run failed or printed no {' '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
