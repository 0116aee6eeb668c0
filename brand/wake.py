# ----------------------------------------------------------------------------
# wake.py    Wake-up time and final gain from the wake bench
# ----------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brand.arguments import take_variant

NS = 1e-9
TONE_HZ = 26e9
WINDOW_PERIODS = 26
WINDOW = WINDOW_PERIODS / TONE_HZ

# A wake-up ends once the gain stays within BAND_DB of its final value
BAND_DB = 1.0

# The final value is only taken if the gain has settled: over the last
# SETTLE_SPAN of an on-interval it may move by SETTLE_DB at most, a tenth of
# the band.
SETTLE_SPAN = 20 * NS
SETTLE_DB = 0.1

# The last window ends this long before EN falls, ahead of the cells' turn-off
GUARD = 0.5 * NS

FILE = "wake.txt"
COLUMNS = ("time", "v(src)", "v(rfout)", "v(en)", "v(sup)")
WAKES = 2

FIGURES = ("wake_first_1db_ns", "wake_second_1db_ns", "wake_1db_ns",
           "wake_first_final_db", "wake_second_final_db", "wake_repeat_db",
           "wake_first_settle_db", "wake_second_settle_db")


class WakeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

# Each variant reads its own tone over windows of 1 ns
@dataclass(frozen=True)
class Variant:
    name: str
    tone_hz: float
    window_periods: int

    @property
    def window(self):
        return self.window_periods / self.tone_hz


KBAND = Variant(name="brand", tone_hz=TONE_HZ, window_periods=WINDOW_PERIODS)
BRAND60 = Variant(name="brand60", tone_hz=60e9, window_periods=60)

VARIANTS = {variant.name: variant for variant in (KBAND, BRAND60)}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    """The columns of a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WakeError(f"{path} is empty")

    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise WakeError(f"{path} has the columns {' '.join(names) or 'none'}, "
                        f"where {' '.join(COLUMNS)} are needed")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise WakeError(f"{path} line {number} holds {len(fields)} values, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WakeError(f"{path} line {number} is not a row of numbers: {line.strip()[:60]}")
    if len(rows) < 2:
        raise WakeError(f"{path} holds fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WakeError(f"{path} holds values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WakeError(f"{path} has no rising time scale")
    return dict(zip(("time", "source", "output", "enable", "supply"), table.T))


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal crosses level, by linear interpolation."""
    above = signal > level
    where = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - signal[where]) / (signal[where + 1] - signal[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def amplitude(time, signal, start, stop, freq=TONE_HZ):
    """Amplitude of the component at freq over [start, stop], by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    phase = 2 * math.pi * freq * points
    sine = np.trapezoid(values * np.sin(phase), points)
    cosine = np.trapezoid(values * np.cos(phase), points)
    return 2 * math.hypot(sine, cosine) / (stop - start)


def window_gains(data, start, stop, variant=KBAND):
    """Centres and gains in dB of the whole windows from start to stop.

    The reference is the available power of the source, half its open-circuit
    amplitude into the matched port.
    """
    window = variant.window
    count = int(math.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise WakeError(f"no whole window of {window / NS:g} ns fits between "
                        f"{start / NS:g} and {stop / NS:g} ns")
    centres, gains = [], []
    for index in range(count):
        low = start + index * window
        high = low + window
        source = amplitude(data["time"], data["source"], low, high, variant.tone_hz)
        output = amplitude(data["time"], data["output"], low, high, variant.tone_hz)
        if source <= 0:
            raise WakeError(f"the source holds no tone from {low / NS:g} to {high / NS:g} ns")
        centres.append(0.5 * (low + high))
        gains.append(20 * math.log10(max(output, 1e-300) / (source / 2)))
    return np.array(centres), np.array(gains)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def on_intervals(data):
    """(rise, end) of each on-interval, EN above half the supply.

    The supply's settled level is taken, since during its ramp EN and half
    the supply both sit near zero and their difference would cross it at
    random.
    """
    difference = data["enable"] - 0.5 * data["supply"][-1]
    time = data["time"]
    rises = crossings(time, difference, 0.0, rising=True)
    falls = crossings(time, difference, 0.0, rising=False)
    if len(rises) != WAKES:
        raise WakeError(f"EN rose through half the supply {len(rises)} times, not {WAKES}")
    if difference[0] > 0:
        raise WakeError("EN starts high, so the first wake-up is not from power-down")
    intervals = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if index + 1 < len(rises) and not (len(later) and later[0] < rises[index + 1]):
            raise WakeError("EN never fell between the two wake-ups")
        end = later[0] - GUARD if len(later) else time[-1]
        intervals.append((rise, end))
    return intervals


def wake_time(centres, gains, rise, final):
    """Time from rise until the gain stays within BAND_DB of final.

    The last window outside the band and the first one after it are joined
    by a straight line, and its crossing of the band's edge is taken.
    """
    outside = np.nonzero(np.abs(gains - final) > BAND_DB)[0]
    if len(outside) == 0:
        return centres[0] - rise
    last = outside[-1]
    if last + 1 >= len(gains):
        raise WakeError("the gain never came within the band of its final value")
    before = abs(gains[last] - final)
    after = abs(gains[last + 1] - final)
    fraction = (before - BAND_DB) / (before - after)
    return centres[last] + fraction * (centres[last + 1] - centres[last]) - rise


def figures(data, variant=KBAND):
    result = {}
    finals = []
    wakes = []
    for name, (rise, end) in zip(("first", "second"), on_intervals(data)):
        centres, gains = window_gains(data, rise, end, variant)
        final = gains[-1]
        tail = gains[centres >= centres[-1] - SETTLE_SPAN]
        if centres[-1] - centres[0] < SETTLE_SPAN:
            raise WakeError(f"the {name} on-interval is shorter than the settling span")
        settle = float(np.max(tail) - np.min(tail))
        if settle > SETTLE_DB:
            raise WakeError(f"the gain of the {name} wake-up moved by {settle:.3f} dB over its "
                            f"last {SETTLE_SPAN / NS:g} ns, more than {SETTLE_DB:g} dB")
        wake = wake_time(centres, gains, rise, final)
        result[f"wake_{name}_1db_ns"] = wake / NS
        result[f"wake_{name}_final_db"] = final
        result[f"wake_{name}_settle_db"] = settle
        finals.append(final)
        wakes.append(wake)
    result["wake_1db_ns"] = max(wakes) / NS
    result["wake_repeat_db"] = abs(finals[1] - finals[0])
    return {name: float(result[name]) for name in FIGURES}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def default_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WakeError("no file given and SIGNOFF_DIR is not set")
    return Path(folder) / FILE


def parse(arguments):
    """Variant and file of a command line, in any order."""
    variant, files = take_variant(arguments, VARIANTS, KBAND, WakeError)
    if len(files) > 1:
        raise WakeError("takes at most one argument, the waveform file")
    return variant, (Path(files[0]) if files else None)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        variant, path = parse(arguments)
        values = figures(load(path or default_path()), variant)
    except WakeError as error:
        print(f"brand.wake: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
