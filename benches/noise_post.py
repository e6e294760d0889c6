import os
import sys

import numpy as np

WINDOW = 100e-9
LOW = 1e3
HIGH = 1e9


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 20 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise ValueError(f"{path}: garbled spectrum")
    return data[:, 0], data[:, 1]


def load_share(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (1, 2) or not np.isfinite(data[0, 1]) or not 0.05 < data[0, 1] < 1:
        raise ValueError(f"{path}: garbled share")
    return float(data[0, 1])


def window_weight(frequency):
    """|H(f)|^2 of a current integrated over WINDOW, in s^2."""
    return (WINDOW * np.sinc(frequency * WINDOW)) ** 2


def equivalent_charge(frequency, density, share):
    """rms input charge from an output current density in A/sqrt(Hz) seen through a range taking share of the input."""
    if frequency[0] > LOW * 1.001 or frequency[-1] < HIGH * 0.999:
        raise ValueError("spectrum does not span 1 kHz to 1 GHz")
    # a fine grid resolves the lobes of the window above 10 MHz
    grid = np.concatenate([np.geomspace(LOW, 1e7, 4000, endpoint=False), np.linspace(1e7, HIGH, 20000)])
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-40)))
    power = (np.exp(log_density) / share) ** 2
    return float(np.sqrt(np.trapezoid(power * window_weight(grid), grid)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    frequency, density = load(os.path.join(folder, "noise.txt"))
    share = load_share(os.path.join(folder, "share.txt"))
    print(f"share = {share:.4g}")
    print(f"enc_fc = {equivalent_charge(frequency, density, share) * 1e15:.4g}")
    print(f"density_pa_1mhz = {np.interp(1e6, frequency, density) * 1e12:.4g}")


if __name__ == "__main__":
    main()
