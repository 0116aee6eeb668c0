# ----------------------------------------------------------------------------
# twotone.py    Tone powers and third-order intercept from waveforms
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

from brand.model import ModelError, read_columns

TONES = (25.5e9, 26.5e9)
# Samples 0.2 ps apart, read over two successive windows of four beat
# periods, each two common periods of the tones and their products
STEP = 0.2e-12
WINDOW = 4e-9
# The two windows must agree this well for a run to count as settled (dB)
SETTLED_FUNDAMENTAL = 0.02
SETTLED_PRODUCT = 0.2
SETTLED_IIP3 = 0.2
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
    """The last two windows of v(rfout), earlier one first."""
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
    window = int(round(WINDOW / STEP))
    if volts.size < 2 * window:
        raise TwoToneError(f"{path}: {volts.size} samples, the test reads {2 * window}")
    return volts[-2 * window:-window], volts[-window:]


def products(samples, tones=TONES):
    low, high = tones
    return {"fundamental": [tone_dbm(samples, low), tone_dbm(samples, high)],
            "third": [tone_dbm(samples, 2 * low - high), tone_dbm(samples, 2 * high - low)]}


def window_products(path, tones=TONES):
    """Products of the earlier window and of the last."""
    return [products(samples, tones) for samples in read_output(path)]


def settled_products(path, tones=TONES):
    """Products of the last window, once the one before agrees with it."""
    before, after = window_products(path, tones)
    for kind, tolerance in (("fundamental", SETTLED_FUNDAMENTAL), ("third", SETTLED_PRODUCT)):
        drift = max(abs(x - y) for x, y in zip(before[kind], after[kind]))
        if drift > tolerance:
            raise TwoToneError(f"{path}: the {kind} products moved {drift:.3g} dB between "
                               "the last two windows, so the run has not settled")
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


# ----------------------------------------------------------------------------
# Extracted amplifier beside the model
# ----------------------------------------------------------------------------

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
# Tone levels of the circuit runs (dBm), first the one that IIP3 is taken at
CIRCUIT_LEVELS = (-30, -25)
MODEL_IIP3 = re.compile(r"^iip3_dbm = (\S+)$", re.MULTILINE)


def circuit_windows(bench_folder, corner, levels=CIRCUIT_LEVELS):
    """Intercept from each of the two windows of one corner, earlier one first."""
    windows = {}
    for level in levels:
        # signoff sim names a run of --at tone_dbm=N after the corner and the value
        path = Path(bench_folder) / f"{corner}_tone_dbm_{float(level):.1f}" / "twotone"
        windows[level] = window_products(path)
    return [intercept({level: windows[level][index] for level in levels}, levels[0])
            for index in range(2)]


def model_iip3(bench_folder, corner):
    path = Path(bench_folder) / corner / "command.log"
    if not path.is_file():
        raise TwoToneError(f"{path} is missing")
    found = MODEL_IIP3.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise TwoToneError(f"{path}: {len(found)} lines of iip3_dbm, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise TwoToneError(f"{path}: iip3_dbm is {found[0]}") from None


def record(circuit_folder, model_folder, corners=CORNERS):
    """Table of the circuit's IIP3 in both windows and the model's beside it."""
    header = ("corner", "first_dbm", "second_dbm", "change_db", "settled", "im3_slope",
              "gain_db", "model_dbm", "model_error_db")
    rows = []
    for corner in corners:
        first, second = circuit_windows(circuit_folder, corner)
        change = second["iip3_dbm"] - first["iip3_dbm"]
        model = model_iip3(model_folder, corner)
        rows.append([corner, f"{first['iip3_dbm']:.2f}", f"{second['iip3_dbm']:.2f}",
                     f"{change:+.2f}", "yes" if abs(change) <= SETTLED_IIP3 else "no",
                     f"{second['im3_slope']:.2f}", f"{second['gain_two_tone_db']:.2f}",
                     f"{model:.2f}", f"{model - second['iip3_dbm']:+.2f}"])
    widths = [max(len(name), *(len(row[index]) for row in rows))
              for index, name in enumerate(header)]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header] + rows]


def main(argv):
    """python3 -m brand.twotone AT FILE:LEVEL FILE:LEVEL, or record CIRCUIT MODEL"""
    try:
        if len(argv) == 4 and argv[1] == "record":
            for line in record(argv[2], argv[3]):
                print(line)
            return 0
        if len(argv) != 4:
            raise TwoToneError("usage: python3 -m brand.twotone AT FILE:LEVEL FILE:LEVEL, "
                               "or python3 -m brand.twotone record CIRCUIT MODEL")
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
