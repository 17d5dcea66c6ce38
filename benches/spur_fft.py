#!/usr/bin/env python3
import os
import sys

import numpy as np

WAVEFORM_FILE = "spur_wave.txt"
OFFSET_HZ = 100e6          # reference spur offset
UPDATE_PERIOD_S = 20e-9    # one toggle pair, 255 -> 256 -> 255
START_S = 5e-9             # start-up settling left out of the record
SAMPLE_RATE_HZ = 40e9
LOBE_BINS = 3              # power summed either side of a peak, inside the Blackman-Harris main lobe
MAIN_LOBE_BINS = 4         # half width of that main lobe


class SpurError(Exception):
    pass


def read_waveform(path):
    if not os.path.isfile(path):
        raise SpurError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue  # wrdata column names
                raise SpurError(f"{path}:{number}: not numeric: {line.strip()[:60]}")
            if len(values) != 2:
                raise SpurError(f"{path}:{number}: expected time and voltage, found {len(values)} columns")
            rows.append(values)
    if len(rows) < 1000:
        raise SpurError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time, voltage = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise SpurError(f"{path}: non-finite values")
    if np.any(np.diff(time) <= 0):
        raise SpurError(f"{path}: time does not increase")
    return time, voltage


def lobe_power(spectrum, center):
    return float(np.sum(np.abs(spectrum[center - LOBE_BINS:center + LOBE_BINS + 1]) ** 2))


def sidebands_dbc(time, voltage, offset=OFFSET_HZ, period=UPDATE_PERIOD_S, start=START_S,
                  sample_rate=SAMPLE_RATE_HZ):
    # RECORD OF WHOLE UPDATE PERIODS
    periods = int(np.floor((time[-1] - start + 1 / sample_rate) / period + 1e-9))
    length = periods * period
    if periods < 1 or offset * length < MAIN_LOBE_BINS + LOBE_BINS + 1:
        raise SpurError(f"record holds {periods} update periods after {start * 1e9:g} ns, too few to part "
                        f"the sidebands from the carrier")
    count = int(round(length * sample_rate))
    grid = start + np.arange(count) / sample_rate
    samples = np.interp(grid, time, voltage)

    # WINDOWED SPECTRUM
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    bin_hz = 1.0 / length

    # CARRIER AND SIDEBANDS
    offset_bins = offset / bin_hz
    if abs(offset_bins - round(offset_bins)) > 1e-6:
        raise SpurError(f"offset {offset:g} Hz is not a whole number of {bin_hz:g} Hz bins")
    offset_bins = int(round(offset_bins))
    lowest = offset_bins + 2 * LOBE_BINS
    carrier = lowest + int(np.argmax(np.abs(spectrum[lowest:])))
    if carrier + offset_bins + LOBE_BINS >= len(spectrum):
        raise SpurError(f"carrier at {carrier * bin_hz / 1e9:.3f} GHz leaves no room for the upper sideband")
    carrier_power = lobe_power(spectrum, carrier)
    lower = 10 * np.log10(lobe_power(spectrum, carrier - offset_bins) / carrier_power)
    upper = 10 * np.log10(lobe_power(spectrum, carrier + offset_bins) / carrier_power)
    return lower, upper, carrier * bin_hz


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, voltage = read_waveform(os.path.join(folder, WAVEFORM_FILE))
        lower, upper, carrier = sidebands_dbc(time, voltage)
    except SpurError as error:
        print(f"spur_fft: {error}", file=sys.stderr)
        return 1
    print(f"carrier at {carrier / 1e9:.4f} GHz, sidebands {lower:.2f} dBc below and {upper:.2f} dBc above")
    print(f"ref_spur_dbc = {max(lower, upper):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
