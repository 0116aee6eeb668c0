# ----------------------------------------------------------------------------
# noise.py    Noise figure and device shares of the noise bench
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from brand.arguments import take_variant

TOTAL = "onoise_spectrum"
SOURCE = "onoise_rsrc"
REFERRED = "inoise_spectrum"
PREFIX = "onoise_"
SCALE = "frequency"

# The noise figure is referred to a 50 ohm source at 290 K
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHM = 50.0

GHZ = 1e9
SPOT = 26 * GHZ
BAND = (22 * GHZ, 29 * GHZ)
SWEEP_FILE = "noise_sweep.txt"

# Shares below this are summed into one line to keep the log readable
SHOWN_PCT = 0.5

LINE = re.compile(r"^(\S.*?) = (\S+)$")


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    name: str
    spot: float
    band: tuple


KBAND = Variant(name="brand", spot=SPOT, band=BAND)
BRAND60 = Variant(name="brand60", spot=60 * GHZ, band=(57 * GHZ, 64 * GHZ))

VARIANTS = {variant.name: variant for variant in (KBAND, BRAND60)}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path}:{number}: unparsed line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number {match.group(2)!r}") from None
    for name in (TOTAL, SOURCE, REFERRED):
        if name not in values:
            raise NoiseError(f"{path}: {name} missing")
    return values


def device_totals(values):
    # Each generator of a device is listed under the device's name plus a
    # suffix, so a device total is a name that no other name extends.
    names = [name for name in values if name.startswith(PREFIX) and name != TOTAL]
    totals = {}
    for name in names:
        parent = any(name != other and name.startswith(other) and name[len(other)] in "_ "
                     for other in names)
        if not parent:
            totals[name[len(PREFIX):]] = values[name]
    return totals


def noise_figure_db(total, source, referred):
    """Noise figure with the source's own noise taken at 290 K.

    ngspice 45 sets a resistor's noise temperature from its temp parameter
    plus TNOM, so the benches' source with temp=16.85 is simulated at 317 K,
    not 290 K, and total over source would read about 0.3 dB low. The
    source's part is therefore replaced by 4 k T0 R through the bench's own
    gain, total over referred.
    """
    if not all(value > 0 and math.isfinite(value) for value in (total, source, referred)):
        raise NoiseError("noise densities must be positive and finite")
    if source > total * (1 + 1e-9):
        raise NoiseError("source noise exceeds the total")
    gain = total / referred
    available = 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM * gain**2
    excess = max(total**2 - source**2, 0.0)
    return 10 * math.log10((excess + available) / available)


def figures(values, variant=KBAND):
    # The listing's own frequency, where it gives one, must be the spot that
    # the figure is named after
    if SCALE in values and abs(values[SCALE] - variant.spot) > variant.spot * 1e-6:
        raise NoiseError(f"the listing is at {values[SCALE] / GHZ:g} GHz, not at the "
                         f"{variant.spot / GHZ:g} GHz of {variant.name}")
    total = values[TOTAL]
    result = {point_name(variant.spot): noise_figure_db(total, values[SOURCE], values[REFERRED])}
    shares = {name: 100 * (density / total) ** 2 for name, density in device_totals(values).items()}
    rest = 0.0
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= SHOWN_PCT:
            result["share_" + re.sub(r"[^0-9a-z]+", "_", name.lower()).strip("_") + "_pct"] = share
        else:
            rest += share
    result["share_rest_pct"] = rest
    return result


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def load_sweep(path):
    """Frequency, total, source and referred densities from wrdata with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = lines[0]
    for name in (SCALE, TOTAL, SOURCE, REFERRED):
        if name not in header:
            raise NoiseError(f"{path}: no column {name}")
    columns = [header.index(name) for name in (SCALE, TOTAL, SOURCE, REFERRED)]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append(tuple(float(fields[column]) for column in columns))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not rows:
        raise NoiseError(f"{path}: no data rows")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    return rows


def point_name(frequency):
    text = f"{frequency / GHZ:.3f}".rstrip("0").rstrip(".").replace(".", "p")
    return f"nf_{text}g_db"


def sweep_figures(rows, variant=KBAND):
    result = {}
    spot = None
    band = []
    low, high = variant.band
    for frequency, total, source, referred in rows:
        nf = noise_figure_db(total, source, referred)
        result[point_name(frequency)] = nf
        if abs(frequency - variant.spot) <= variant.spot * 1e-6:
            spot = nf
        if low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6):
            band.append(nf)
    if spot is None:
        raise NoiseError(f"the sweep has no point at {variant.spot / GHZ:g} GHz")
    if not band:
        raise NoiseError(f"the sweep has no point from {low / GHZ:g} to {high / GHZ:g} GHz")
    result[point_name(variant.spot)] = spot
    result["nf_band_max_db"] = max(band)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(arguments):
    """Variant, sweep flag and file of a command line, in any order."""
    variant, remaining = take_variant(arguments, VARIANTS, KBAND, NoiseError)
    sweep = "--sweep" in remaining
    files = [argument for argument in remaining if argument != "--sweep"]
    if len(files) > 1:
        raise NoiseError("takes at most one argument, the noise listing")
    return variant, sweep, (Path(files[0]) if files else None)


def main(argv=None):
    try:
        variant, sweep, path = parse(sys.argv[1:] if argv is None else argv)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise: no file given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = Path(folder) / (SWEEP_FILE if sweep else "noise.txt")
    try:
        result = sweep_figures(load_sweep(path), variant) if sweep else figures(load(path), variant)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
