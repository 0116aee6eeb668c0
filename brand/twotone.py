# ----------------------------------------------------------------------------
# twotone.py    Tone powers and third-order intercept from waveforms
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from brand.model import ModelError, read_columns

TONES = (25.5e9, 26.5e9)
# Samples 0.2 ps apart, read over the last common period of the tones and
# their products (2 ns) and over the one before it
STEP = 0.2e-12
PERIOD = 2e-9
# The two windows must agree this well for a run to count as settled (dB)
SETTLED_FUNDAMENTAL = 0.02
SETTLED_PRODUCT = 0.2
# Slopes that the intercept rests on, against the input level (dB/dB)
FUNDAMENTAL_SLOPE = (0.95, 1.05)
PRODUCT_SLOPE = (2.85, 3.15)


class TwoToneError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def tone_dbm(samples, frequency, step=STEP):
    """Power into 50 ohm of one tone from a whole number of its periods."""
    time = np.arange(samples.size) * step
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * math.pi * frequency * time)))
    return 10 * math.log10(max(amplitude, 1e-30) ** 2 / (2 * 50) / 1e-3)


def read_output(path):
    """The last two common periods of v(rfout), earlier one first."""
    try:
        columns = read_columns(path)
    except ModelError as error:
        raise TwoToneError(str(error)) from None
    if "time" not in columns or "v(rfout)" not in columns:
        raise TwoToneError(f"{path}: no time or v(rfout) column")
    time, volts = columns["time"][0], columns["v(rfout)"][0]
    steps = np.diff(time)
    if steps.size == 0 or np.max(np.abs(steps - STEP)) > 1e-3 * STEP:
        raise TwoToneError(f"{path}: the samples are not {STEP * 1e12:g} ps apart")
    window = int(round(PERIOD / STEP))
    if volts.size < 2 * window:
        raise TwoToneError(f"{path}: {volts.size} samples, the test reads {2 * window}")
    return volts[-2 * window:-window], volts[-window:]


def products(samples, tones=TONES):
    low, high = tones
    return {"fundamental": [tone_dbm(samples, low), tone_dbm(samples, high)],
            "third": [tone_dbm(samples, 2 * low - high), tone_dbm(samples, 2 * high - low)]}


def settled_products(path, tones=TONES):
    """Products of the last period, once the one before agrees with it."""
    earlier, last = read_output(path)
    before, after = products(earlier, tones), products(last, tones)
    for kind, tolerance in (("fundamental", SETTLED_FUNDAMENTAL), ("third", SETTLED_PRODUCT)):
        drift = max(abs(x - y) for x, y in zip(before[kind], after[kind]))
        if drift > tolerance:
            raise TwoToneError(f"{path}: the {kind} products moved {drift:.3g} dB between "
                               "the last two periods, so the run has not settled")
    return after


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def intercept(levels, at):
    """IIP3 at the level at, and the slopes to the other level.

    levels maps two input levels (dBm a tone) to their products.
    """
    if len(levels) != 2 or at not in levels:
        raise TwoToneError(f"two levels are needed, one of them {at:g} dBm")
    other = next(level for level in levels if level != at)
    fundamental = {level: float(np.mean(levels[level]["fundamental"])) for level in levels}
    # The stronger product sets IIP3
    side = int(np.argmax(levels[at]["third"]))
    third = {level: levels[level]["third"][side] for level in levels}
    span = at - other
    result = {
        "iip3_dbm": at + (fundamental[at] - third[at]) / 2,
        "gain_two_tone_db": fundamental[at] - at,
        "im3_dbc": third[at] - fundamental[at],
        "fundamental_slope": (fundamental[at] - fundamental[other]) / span,
        "im3_slope": (third[at] - third[other]) / span,
    }
    for name, (low, high) in (("fundamental_slope", FUNDAMENTAL_SLOPE),
                              ("im3_slope", PRODUCT_SLOPE)):
        if not low <= result[name] <= high:
            raise TwoToneError(f"{name} is {result[name]:.3g} between {other:g} and {at:g} dBm, "
                               f"outside {low:g} to {high:g}, so no intercept is taken")
    return result


def main(argv):
    """python3 -m brand.twotone AT FILE:LEVEL FILE:LEVEL"""
    try:
        if len(argv) != 4:
            raise TwoToneError("usage: python3 -m brand.twotone AT FILE:LEVEL FILE:LEVEL")
        levels = {}
        for argument in argv[2:]:
            path, _, level = argument.rpartition(":")
            levels[float(level)] = settled_products(Path(path))
        result = intercept(levels, float(argv[1]))
    except (TwoToneError, ValueError) as error:
        print(f"brand.twotone: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
