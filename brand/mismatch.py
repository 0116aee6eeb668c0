# ----------------------------------------------------------------------------
# mismatch.py    Spread and yield of one figure over mismatch samples
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>[0-9]+)$")
LOGS = ("post.log", "run.log")


class MismatchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def sample_value(folder, figure):
    found = []
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if match and match.group(1) == figure:
                found.append(match.group(2))
    if not found:
        raise MismatchError(f"{folder}: no line '{figure} = value'")
    try:
        value = float(found[-1])
    except ValueError:
        raise MismatchError(f"{folder}: {figure} is not a number ({found[-1]!r})") from None
    if not math.isfinite(value):
        raise MismatchError(f"{folder}: {figure} is not finite")
    return value


def load(bench_folder, corner, figure, expected):
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MismatchError(f"{bench_folder} does not exist")
    folders = {}
    for folder in bench_folder.iterdir():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match and match.group("corner") == corner:
            folders[int(match.group("number"))] = folder
    if len(folders) != expected or sorted(folders) != list(range(1, expected + 1)):
        raise MismatchError(f"{bench_folder}: {len(folders)} samples at {corner}, {expected} expected")
    return [sample_value(folders[number], figure) for number in sorted(folders)]


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def summary(values, low=None, high=None):
    if len(values) < 2:
        raise MismatchError("at least two samples are needed")
    if low is None and high is None:
        raise MismatchError("a lower or an upper limit is needed")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    meeting = sum(1 for value in values
                  if (low is None or value >= low) and (high is None or value <= high))
    return {"samples": count, "mean": mean, "sigma": sigma, "least": min(values),
            "greatest": max(values), "mean_less_3sigma": mean - 3 * sigma,
            "mean_plus_3sigma": mean + 3 * sigma, "meeting_pct": 100.0 * meeting / count}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = "usage: python3 -m brand.mismatch BENCH_FOLDER CORNER FIGURE SAMPLES (min=X | max=X)"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(arguments) != 5:
            raise MismatchError(USAGE)
        folder, corner, figure, expected, limit = arguments
        kind, _, number = limit.partition("=")
        if kind not in ("min", "max") or not number:
            raise MismatchError(USAGE)
        try:
            bound, expected = float(number), int(expected)
        except ValueError:
            raise MismatchError(USAGE) from None
        values = load(folder, corner, figure, expected)
        result = summary(values, low=bound if kind == "min" else None,
                         high=bound if kind == "max" else None)
    except MismatchError as error:
        print(f"brand.mismatch: {error}", file=sys.stderr)
        return 1
    fields = " ".join(f"{name}={value:.4g}" for name, value in result.items())
    print(f"{corner} {figure} ({kind} {bound:g}): {fields}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
