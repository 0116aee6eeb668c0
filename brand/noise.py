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


def figures(values):
    total = values[TOTAL]
    source = values[SOURCE]
    if not (total > 0 and source > 0) or not all(map(math.isfinite, (total, source))):
        raise NoiseError("noise densities must be positive and finite")
    if source > total * (1 + 1e-9):
        raise NoiseError("source noise exceeds the total")
    result = {"nf_26g_db": 20 * math.log10(total / source)}
    shares = {name: 100 * (density / total) ** 2 for name, density in device_totals(values).items()}
    rest = 0.0
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= SHOWN_PCT:
            result["share_" + re.sub(r"[^0-9a-z]+", "_", name.lower()).strip("_") + "_pct"] = share
        else:
            rest += share
    result["share_rest_pct"] = rest
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise: no file given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = Path(folder) / "noise.txt"
    try:
        result = figures(load(path))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
