"""Long-route pulse against the FFT of S21."""

import os
import sys

import numpy as np

AC_FILE = "channel_ac.txt"
PULSE_FILE = "channel_pulse.txt"
S21_NAME = "s21_long"
SOURCE_NAME = "v(long_source)"
OUTPUT_NAME = "v(long_rx)"
MIN_BANDWIDTH = 20e9


class CheckError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if not names or data.shape[1] != len(names):
        raise CheckError(f"{path} has {data.shape[1]} columns under {len(names)} names")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds too few rows or values that are not finite")
    return names, data


def column(names, data, name, path):
    found = [index for index, label in enumerate(names) if label == name]
    if len(found) == 1:
        return data[:, found[0]]
    if len(found) == 2 and found[1] == found[0] + 1:
        return data[:, found[0]] + 1j * data[:, found[1]]
    raise CheckError(f"{path} has no column {name}")


def fft_pulse(freq, s21, time, source):
    # Check the frequency grid
    step = freq[1] - freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise CheckError("the ac sweep is not linear")
    first = freq[0] / step
    if not (np.isclose(first, 0, atol=1e-6) or np.isclose(first, 1, rtol=1e-6)):
        raise CheckError("the ac sweep does not start at zero or at its own step")
    if freq[-1] < MIN_BANDWIDTH:
        raise CheckError(f"the ac sweep stops at {freq[-1]:.3g} Hz, below {MIN_BANDWIDTH:.3g} Hz")

    # Check the time window
    if np.any(np.diff(time) <= 0):
        raise CheckError("transient time does not increase")
    span = time[-1] - time[0]
    if span >= 0.5 / step:
        raise CheckError("the transient is longer than half the FFT period")
    swing = np.ptp(source)
    if swing == 0 or abs(source[-1] - source[0]) > 1e-3 * swing:
        raise CheckError("the source is not a pulse that returns to its start level")

    # Fill the transfer function on FFT bins
    # The DC point is taken from the lowest frequency, whose phase is negligible at a 10 MHz step.
    bins = int(round(freq[-1] / step))
    size = 1 << int(np.ceil(np.log2(16 * bins)))
    response = np.zeros(size // 2 + 1, dtype=complex)
    if np.isclose(first, 0, atol=1e-6):
        response[: bins + 1] = s21
    else:
        response[1 : bins + 1] = s21
        response[0] = s21[0].real

    # Filter the source
    # S21 relates the load voltage to half the open-circuit source, as with 50 ohm at both ends.
    interval = 1.0 / (size * step)
    grid = time[0] + interval * np.arange(size)
    spectrum = np.fft.rfft(np.interp(grid, time, source) - source[0])
    pulse = np.fft.irfft(0.5 * response * spectrum, size) + 0.5 * response[0].real * source[0]
    return np.interp(time, grid, pulse)


def compare(folder):
    ac_path = os.path.join(folder, AC_FILE)
    pulse_path = os.path.join(folder, PULSE_FILE)

    # Read both files
    names, data = read_table(ac_path)
    freq = column(names, data, "frequency", ac_path).real
    s21 = column(names, data, S21_NAME, ac_path)
    print(f"read {len(freq)} ac points to {freq[-1] / 1e9:.3g} GHz from {AC_FILE}")
    names, data = read_table(pulse_path)
    time = column(names, data, "time", pulse_path).real
    source = column(names, data, SOURCE_NAME, pulse_path).real
    output = column(names, data, OUTPUT_NAME, pulse_path).real
    print(f"read {len(time)} transient points to {time[-1] * 1e9:.3g} ns from {PULSE_FILE}")

    # Compare the pulses
    expected = fft_pulse(freq, s21, time, source)
    shifted = output - output[0]
    peak = shifted[np.argmax(np.abs(shifted))]
    if peak == 0:
        raise CheckError("the transient pulse is flat")
    error = 100 * np.max(np.abs(output - expected)) / abs(peak)
    return error, 1000 * peak


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pulse_check: SIGNOFF_DIR is not set")
    try:
        error, peak = compare(folder)
    except CheckError as problem:
        sys.exit(f"pulse_check: {problem}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"pulse_peak_mv = {peak:.2f}")


if __name__ == "__main__":
    main()
