import os
import sys

import numpy as np

PULSE_CHARGE = 2e-12
# range 0 takes 8 of 18 shares onto 0.60 pF
CHARGE_PER_VOLT = 0.60e-12 * 18 / 8
REFERENCE_SAMPLE = 395e-9
CARRY_SAMPLE = 595e-9
BEFORE_HANDOVER = 401e-9
AFTER_HANDOVER = 420e-9
COLUMNS = ["v(vdd)", "v(cap00)", "v(cap02)", "v(out0)"]


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def sample(data, column, time):
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not reach {time:g} s")
    return float(np.interp(time, data[:, 0], data[:, column]))


def carry_figures(data):
    reference_drop = sample(data, 1, REFERENCE_SAMPLE) - sample(data, 3, REFERENCE_SAMPLE)
    carry_drop = sample(data, 1, CARRY_SAMPLE) - sample(data, 2, CARRY_SAMPLE)
    extra_charge = (carry_drop - reference_drop) * CHARGE_PER_VOLT
    step = sample(data, 4, AFTER_HANDOVER) - sample(data, 4, BEFORE_HANDOVER)
    # everything read in the next slice is charged to the out0 step, so this bounds the parasitic
    parasitic = (carry_drop - reference_drop) * 0.60e-12 / step if step > 0.01 else float("nan")
    return {
        "carry_pct": extra_charge / PULSE_CHARGE * 100,
        "reference_drop_v": reference_drop,
        "out0_step_v": step,
        "out0_parasitic_ff": parasitic * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = carry_figures(load(os.path.join(folder, "carry.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
