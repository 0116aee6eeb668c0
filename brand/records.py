# ----------------------------------------------------------------------------
# records.py    Tables of the recorded runs outside sign-off
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from brand.mismatch import MismatchError, sample_value

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
TRIM_CODES = (0, 1, 2, 3)
TRIM_FIGURES = ("s21_min_db", "s21_min_freq_ghz", "s21_26g_db", "s11_max_db", "s22_max_db",
                "supply_current_ma", "supply_power_mw")
NF_POINT = re.compile(r"^nf_(?P<ghz>[0-9]+(?:p[0-9]+)?)g_db$")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------------

def trim_folder(bench_folder, code, corner="tt"):
    # signoff sim names a run of --at code=N after the corner and the value
    return Path(bench_folder) / f"{corner}_code_{float(code):.1f}"


def trim_rows(bench_folder):
    rows = []
    for code in TRIM_CODES:
        folder = trim_folder(bench_folder, code)
        if not folder.is_dir():
            raise RecordError(f"{folder}: no run for code {code}")
        try:
            rows.append([code] + [sample_value(folder, name) for name in TRIM_FIGURES])
        except MismatchError as error:
            raise RecordError(str(error)) from None
    return rows


def trim_table(bench_folder):
    header = ("code",) + TRIM_FIGURES
    widths = [max(len(name), 8) for name in header]
    lines = ["  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip()]
    for row in trim_rows(bench_folder):
        cells = [str(row[0])] + [f"{value:.2f}" for value in row[1:]]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return lines


# ----------------------------------------------------------------------------
# Noise figure against frequency
# ----------------------------------------------------------------------------

def sweep_points(folder):
    points = {}
    for name in ("post.log", "run.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            point = match and NF_POINT.match(match.group(1))
            if point:
                try:
                    points[float(point.group("ghz").replace("p", "."))] = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{path}: {match.group(1)} is not a number") from None
    if not points:
        raise RecordError(f"{folder}: no noise figures")
    return points


def nf_table(bench_folder, corners=CORNERS):
    columns = {}
    for corner in corners:
        folder = Path(bench_folder) / corner
        if not folder.is_dir():
            raise RecordError(f"{folder}: no run at {corner}")
        columns[corner] = sweep_points(folder)
    grid = sorted(columns[corners[0]])
    for corner, points in columns.items():
        if sorted(points) != grid:
            raise RecordError(f"{corner}: the sweep's points differ from those at {corners[0]}")
    widths = [8] + [max(len(corner), 6) for corner in corners]
    lines = ["  ".join(name.ljust(width) for name, width in zip(("freq_ghz",) + tuple(corners), widths)).rstrip()]
    for ghz in grid:
        cells = [f"{ghz:g}"] + [f"{columns[corner][ghz]:.2f}" for corner in corners]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return lines


# ----------------------------------------------------------------------------
# Model amplifier
# ----------------------------------------------------------------------------

MODEL_FIGURES = (("gain_small_db", "gain_26g_db"), ("p1db_in_dbm", "p1db_in_dbm"),
                 ("p1db_out_dbm", "p1db_out_dbm")) + tuple(
    (f"iip3_{ghz}g_dbm", f"iip3_{ghz}g_dbm") for ghz in range(22, 30))


def command_figures(folder):
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
    return figures


def model_table(bench_folder, corners=CORNERS):
    columns = {}
    for corner in corners:
        figures = command_figures(Path(bench_folder) / corner)
        missing = [name for name, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise RecordError(f"{corner}: no {', '.join(missing)}")
        columns[corner] = figures
    widths = [14] + [max(len(corner), 6) for corner in corners]
    lines = ["  ".join(name.ljust(width) for name, width in zip(("figure",) + tuple(corners), widths)).rstrip()]
    for name, label in MODEL_FIGURES:
        cells = [label] + [f"{columns[corner][name]:.2f}" for corner in corners]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return lines


def read_table(path):
    """Header and numeric rows of a recorded table, comment lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise RecordError(f"{path}: no table")
    header = rows[0]
    data = []
    for fields in rows[1:]:
        if len(fields) != len(header):
            raise RecordError(f"{path}: row {' '.join(fields)!r} has {len(fields)} fields, {len(header)} expected")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: row {' '.join(fields)!r} is not numeric") from None
    return header, data


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = "usage: python3 -m brand.records (trim | nf | model) BENCH_FOLDER [CORNER ...]"
TABLES = {"trim": trim_table, "nf": nf_table, "model": model_table}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(arguments) < 2 or arguments[0] not in TABLES:
            raise RecordError(USAGE)
        kind, folder, corners = arguments[0], arguments[1], tuple(arguments[2:])
        if corners and kind == "trim":
            raise RecordError("the trim table is taken at tt alone and takes no corners")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise RecordError(f"no corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
        lines = TABLES[kind](folder, corners) if corners else TABLES[kind](folder)
    except RecordError as error:
        print(f"brand.records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
