#!/usr/bin/env python3
"""Model bench: trim search, then the block runs at the found code, at one corner."""

import os
import subprocess
import sys

import parameters
import reconstruction
import trim

MODEL_RUN = os.path.join(parameters.ROOT, "build", "model", "model_run")

PARAMETER_FILE = "model_parameters.txt"


def run(folder, environment=None):
    found = trim.search(os.path.join(folder, "trim"), environment)
    values = parameters.measure(os.path.join(folder, "parameters"), environment, code=found["trim_code"],
                                start=found["start"])
    parameters.write_parameters(os.path.join(folder, PARAMETER_FILE), values)

    printed = {"trim_code": found["trim_code"],
               "trim_pedestal_mv": found["trim_pedestal"] * 1e3,
               "trim_floor_mv": found["floor"] * 1e3}
    printed.update(parameters.figures(values))

    spent = parameters.cpu_seconds
    printed["cpu_trim_s"] = sum(seconds for name, seconds in spent.items()
                                if name.startswith("trim") or name == "warm_start")
    for name in ("front_end", "range_trip", "flash_thresholds"):
        printed[f"cpu_{name}_s"] = spent[name]
    return printed


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        printed = run(folder)
    except (parameters.SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.5g}")

    # calibration and reconstruction sweep through the model with these parameters
    return reconstruction.main(["reconstruction.py", os.path.join(folder, PARAMETER_FILE), MODEL_RUN, folder])


if __name__ == "__main__":
    sys.exit(main())
