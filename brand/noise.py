# ----------------------------------------------------------------------------
# noise.py    Noise figure and device shares of the noise bench
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_spectrum"
SOURCE = "onoise_rsrc"
PREFIX = "onoise_"
SCALE = "frequency"

GHZ = 1e9
SPOT = 26 * GHZ
BAND = (22 * GHZ, 29 * GHZ)
SWEEP_FILE = "noise_sweep.txt"

# Shares below this are summed into one line to keep the log readable
SHOWN_PCT = 0.5

LINE = re.compile(r"^(\S.*?) = (\S+)$")


class NoiseError(ValueError):
    pass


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
    for name in (TOTAL, SOURCE):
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


def noise_figure_db(total, source):
    if not (total > 0 and source > 0) or not all(map(math.isfinite, (total, source))):
        raise NoiseError("noise densities must be positive and finite")
    if source > total * (1 + 1e-9):
        raise NoiseError("source noise exceeds the total")
    return 20 * math.log10(total / source)


def figures(values):
    total = values[TOTAL]
    result = {"nf_26g_db": noise_figure_db(total, values[SOURCE])}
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
    """Frequency, total and source densities from wrdata with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = lines[0]
    for name in (SCALE, TOTAL, SOURCE):
        if name not in header:
            raise NoiseError(f"{path}: no column {name}")
    columns = [header.index(name) for name in (SCALE, TOTAL, SOURCE)]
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


def sweep_figures(rows):
    result = {}
    spot = None
    band = []
    for frequency, total, source in rows:
        nf = noise_figure_db(total, source)
        result[point_name(frequency)] = nf
        if abs(frequency - SPOT) <= SPOT * 1e-6:
            spot = nf
        if BAND[0] * (1 - 1e-6) <= frequency <= BAND[1] * (1 + 1e-6):
            band.append(nf)
    if spot is None:
        raise NoiseError("the sweep has no point at 26 GHz")
    if not band:
        raise NoiseError("the sweep has no point from 22 to 29 GHz")
    result["nf_26g_db"] = spot
    result["nf_band_max_db"] = max(band)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    sweep = bool(argv) and argv[0] == "--sweep"
    if sweep:
        argv = argv[1:]
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise: no file given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = Path(folder) / (SWEEP_FILE if sweep else "noise.txt")
    try:
        result = sweep_figures(load_sweep(path)) if sweep else figures(load(path))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
