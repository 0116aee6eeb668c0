# ----------------------------------------------------------------------------
# model.py    Gain-cell model and its fit to a cell's two-port
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# Linear parameters of veriloga/brand_cell.va, with the scale each is
# fitted in (ohm, F, S)
LINEAR = {
    "rb":  1.0,
    "rpi": 1e3,
    "cpi": 1e-13,
    "cin": 1e-13,
    "rin": 1.0,
    "lin": 1e-12,
    "cmu": 1e-14,
    "gm":  0.1,
    "tau": 1e-12,
    "go":  1e-3,
    "co":  1e-13,
    "ro":  1.0,
    "lo":  1e-12,
}
# Parameters of the weak nonlinearity, fitted from the sweeps
NONLINEAR = ("gm2", "gm3", "gpi2", "gpi3", "tauf", "cmu1")
# Least values. The pads and their feeds may vanish, the rest may not.
FLOOR = {"rb": 0.01, "rpi": 1.0, "cpi": 1e-16, "cin": 0.0, "rin": 0.0, "lin": 0.0,
         "cmu": 1e-17, "gm": 1e-4, "tau": 0.0, "go": 0.0, "co": 0.0, "ro": 0.0, "lo": 0.0}

# Half-widths of the sweeps that the fit reads about the bias point (V), and
# the polynomial orders of the static current and of the capacitance
BASE_SPAN = 0.015
COLLECTOR_SPAN = 0.05
STATIC_ORDER = 5
CHARGE_ORDER = 3
# Half-width and order of the DC transfer, read for its slope alone
DC_SPAN = 0.015
DC_ORDER = 5
# Fewest frequencies, DC points and points of a pass that the fit accepts
LEAST_FREQUENCIES = 8
LEAST_DC_POINTS = 11
LEAST_PASS_POINTS = 21
# Worst share of the base capacitance's change that tauf times the change
# of gm may leave unexplained (%)
WORST_CHARGE_ERROR_PCT = 10
# Worst error of a real or imaginary part, over its RMS value, that a fit
# may leave (%)
WORST_ERROR_PCT = 10


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Model two-port, emitter and substrate grounded
# ----------------------------------------------------------------------------

def pad(capacitance, resistance, inductance, omega):
    """Admittance of a pad: its plate in series with its feed."""
    plate = 1j * omega * capacitance
    return plate / (1 + plate * (resistance + 1j * omega * inductance))


def admittance(params, frequency, emitter=None):
    """Y matrix of the model at each frequency, shape (n, 2, 2).

    The emitter is grounded, or returns to ground through the impedance
    given at each frequency.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    base = 1 / params["rb"] + 0j * omega
    y_pi = 1 / params["rpi"] + 1j * omega * params["cpi"]
    y_mu = 1j * omega * params["cmu"]
    gm = params["gm"] / (1 + 1j * omega * params["tau"])
    go = params["go"] + 0j * omega

    # Nodes b, c, bi, e with ground at VSS; the rows are the currents that
    # leave each node
    B, C, I, E = range(4)
    y = np.zeros((omega.size, 4, 4), dtype=complex)

    def branch(first, second, value):
        y[:, first, first] += value
        y[:, second, second] += value
        y[:, first, second] -= value
        y[:, second, first] -= value

    branch(B, I, base)
    branch(I, E, y_pi)
    branch(I, C, y_mu)
    branch(C, E, go)
    y[:, B, B] += pad(params["cin"], params["rin"], params["lin"], omega)
    y[:, C, C] += pad(params["co"], params["ro"], params["lo"], omega)

    # Collector current gm v(bi, e), from c to e
    y[:, C, I] += gm
    y[:, C, E] -= gm
    y[:, E, I] -= gm
    y[:, E, E] += gm

    if emitter is None:
        inner = [I]
    else:
        y[:, E, E] += 1 / np.asarray(emitter, dtype=complex)
        inner = [I, E]
    outer = [B, C]
    inverse = np.linalg.inv(y[:, inner][:, :, inner])
    return y[:, outer][:, :, outer] - y[:, outer][:, :, inner] @ inverse @ y[:, inner][:, :, outer]


def dc_gain(params):
    """Internal base-emitter voltage per volt at the base pin, at DC."""
    return params["rpi"] / (params["rpi"] + params["rb"])


# ----------------------------------------------------------------------------
# Linear fit
# ----------------------------------------------------------------------------

def _scales(part):
    scale = np.sqrt(np.mean(np.abs(part) ** 2, axis=0))
    if np.any(scale == 0) or not np.all(np.isfinite(scale)):
        raise ModelError("an entry of the two-port is zero or not finite over the whole sweep")
    return scale


def relative_error(params, frequency, y, emitter=None):
    """|model - data| of each entry over the entry's RMS magnitude, shape (n, 2, 2)."""
    return np.abs(admittance(params, frequency, emitter) - y) / _scales(y)


def _starts(frequency, y):
    """A few starting points from the low-frequency end of the data."""
    omega = 2 * math.pi * frequency[0]
    cmu = max(-y[0, 0, 1].imag / omega, 1e-16)
    rpi = 1 / max(y[0, 0, 0].real, 1e-6)
    c_input = max(y[0, 0, 0].imag / omega - cmu, 2e-16)
    gm = abs(y[0, 1, 0])
    go = max(y[0, 1, 1].real, 1e-6)
    co = max(y[0, 1, 1].imag / omega - cmu, 1e-16)
    starts = []
    for rb in (1.0, 5.0, 20.0):
        for share in (0.3, 0.7):
            starts.append({"rb": rb, "rpi": rpi, "cpi": share * c_input,
                           "cin": (1 - share) * c_input, "rin": 0.5, "lin": 2e-12,
                           "cmu": cmu, "gm": gm, "tau": 0.5e-12, "go": go, "co": co,
                           "ro": 0.5, "lo": 2e-12})
    return starts


def _check(frequency, y):
    if frequency.ndim != 1 or y.shape != (frequency.size, 2, 2):
        raise ModelError(f"{frequency.size} frequencies against a two-port of shape {y.shape}")
    if frequency.size < LEAST_FREQUENCIES:
        raise ModelError(f"{frequency.size} frequencies, the fit needs {LEAST_FREQUENCIES}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y))):
        raise ModelError("the two-port holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("the frequencies are not positive and rising")
    if np.mean(np.abs(y[:, 0, 1])) > np.mean(np.abs(y[:, 1, 0])):
        raise ModelError("the reverse transadmittance exceeds the forward one, so the ports "
                         "are swapped or the cell has no gain")


def fit_linear(frequency, y, returned=None, emitter=None):
    """Least squares of every linear parameter against Y11, Y12, Y21 and Y22.

    y is taken with the emitter grounded. returned, where given, is the same
    two-port with the emitter through the impedance emitter, and is fitted
    at once.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    _check(frequency, y)
    sets = [(y, None)]
    if returned is not None:
        returned = np.asarray(returned, dtype=complex)
        emitter = np.asarray(emitter, dtype=complex)
        _check(frequency, returned)
        if emitter.shape != frequency.shape or not np.all(np.isfinite(emitter)):
            raise ModelError("the emitter impedance does not match the frequencies")
        sets.append((returned, emitter))
    names = list(LINEAR)
    scale = np.array([LINEAR[name] for name in names])
    lower = np.array([FLOOR[name] for name in names]) / scale

    # Real and imaginary parts weigh alike, so that the small real parts,
    # which set the lines' loss, are fitted as closely as the susceptances
    weights = [(1 / _scales(data.real), 1 / _scales(data.imag)) for data, _ in sets]

    def residual(x):
        params = dict(zip(names, x * scale))
        parts = []
        for (data, impedance), (real_weight, imag_weight) in zip(sets, weights):
            difference = admittance(params, frequency, impedance) - data
            parts += [(difference.real * real_weight).ravel(),
                      (difference.imag * imag_weight).ravel()]
        return np.concatenate(parts)

    best = None
    for start in _starts(frequency, y):
        x0 = np.maximum(np.array([start[name] for name in names]) / scale, lower + 1e-9)
        result = least_squares(residual, x0, bounds=(lower, np.inf), x_scale="jac",
                               xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    return dict(zip(names, best.x * scale))


# ----------------------------------------------------------------------------
# Large-signal equations of the model, about the bias point
# ----------------------------------------------------------------------------

def collector_current(params, v):
    """Collector current of the internal base-emitter voltage, before the lag."""
    return params["gm"] * v + params["gm2"] * v ** 2 + params["gm3"] * v ** 3


def base_current(params, v):
    return v / params["rpi"] + params["gpi2"] * v ** 2 + params["gpi3"] * v ** 3


def base_charge(params, v):
    """Charge of Cpi: tauf times the collector current, and the rest of cpi."""
    rest = params["cpi"] - params["tauf"] * params["gm"]
    return params["tauf"] * collector_current(params, v) + rest * v


def feedback_charge(params, u):
    """Charge of Cmu against the internal base-collector voltage."""
    return params["cmu"] * u + 0.5 * params["cmu1"] * u ** 2


# ----------------------------------------------------------------------------
# Weak nonlinearity from the sweeps
# ----------------------------------------------------------------------------

def passes(volts):
    """Index ranges of the pass up and the pass down of a sweep.

    The sweep goes down, up and down again, so the passes lie between its
    first low, its high and its second low.
    """
    high = int(np.argmax(volts))
    first = int(np.argmin(volts[:high])) if high > 0 else 0
    second = high + int(np.argmin(volts[high:]))
    if not first < high < second:
        raise ModelError("the sweep does not go down, up and down again")
    return (first, high + 1), (high, second + 1)


def fit_sweep(time, volts, amps, bias_volts, span):
    """Static current and capacitance against the offset from the bias point.

    Within span of the bias point, the current of both passes is fitted as
    static(d) + capacitance(d) dv/dt. The charging current changes sign with
    the pass and the static current does not, which tells them apart. Both
    polynomials are returned lowest power first.
    """
    time, volts, amps = (np.asarray(column, dtype=float) for column in (time, volts, amps))
    if not time.shape == volts.shape == amps.shape or time.ndim != 1:
        raise ModelError("the sweep has unequal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ModelError("the sweep holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("the sweep's time does not rise")
    delta = volts - bias_volts
    slope = np.gradient(volts, time)
    chosen = []
    for (first, last), name in zip(passes(volts), ("up", "down")):
        part = delta[first:last]
        if part.min() > -0.99 * span or part.max() < 0.99 * span:
            raise ModelError(f"the pass {name} does not reach {span * 1e3:g} mV either side "
                             "of the bias point")
        inside = first + np.flatnonzero(np.abs(part) <= span * (1 + 1e-6))
        if inside.size < LEAST_PASS_POINTS:
            raise ModelError(f"the pass {name} has {inside.size} points within {span * 1e3:g} mV "
                             f"of the bias point, the fit needs {LEAST_PASS_POINTS}")
        chosen.append(inside)
    chosen = np.concatenate(chosen)

    # Columns scaled to about one, for the conditioning of the least squares
    offset = delta[chosen] / span
    rate = np.max(np.abs(slope[chosen]))
    speed = slope[chosen] / rate
    matrix = np.column_stack([offset ** power for power in range(STATIC_ORDER + 1)]
                             + [speed * offset ** power for power in range(CHARGE_ORDER + 1)])
    solution = np.linalg.lstsq(matrix, amps[chosen], rcond=None)[0]
    static = solution[:STATIC_ORDER + 1] / span ** np.arange(STATIC_ORDER + 1)
    capacitance = solution[STATIC_ORDER + 1:] / rate / span ** np.arange(CHARGE_ORDER + 1)
    return static, capacitance


def transit_time(capacitance, transfer, span):
    """tauf that best carries the change of the capacitance with the change of gm.

    Both polynomials are taken at the pin. The rest, as a share of the
    capacitance's own change, is returned beside it (%).
    """
    grid = np.linspace(-span, span, 61)
    polynomial = np.polynomial.polynomial
    change_gm = polynomial.polyval(grid, polynomial.polyder(transfer)) - transfer[1]
    change_c = polynomial.polyval(grid, capacitance) - capacitance[0]
    if not np.any(change_gm):
        raise ModelError("gm does not change across the sweep, so tauf cannot be fitted")
    tauf = float(np.dot(change_c, change_gm) / np.dot(change_gm, change_gm))
    rest = np.sqrt(np.mean((change_c - tauf * change_gm) ** 2))
    return tauf, 100 * float(rest / max(np.sqrt(np.mean(change_c ** 2)), 1e-30))


def fit_nonlinear(base_sweep, collector_sweep, bias_volts, params):
    """Nonlinear terms of the internal voltages, and the transfer's slope at the pin.

    Each sweep is a dict of time, vbase, vcol, ibase and icol. The base is
    forced at the pin, so the terms against it are referred to the internal
    base-emitter voltage through the divider of rb and rpi. The collector
    sweep starts at the bias point, and its base current holds the charging
    current of Cmu.
    """
    gain = dc_gain(params)

    # Collector swept, base held: the base current is -Cmu dvc/dt, and vbc
    # falls as vc rises
    collector_bias = float(np.asarray(collector_sweep["vcol"], dtype=float)[0])
    _, feedback = fit_sweep(collector_sweep["time"], collector_sweep["vcol"],
                            collector_sweep["ibase"], collector_bias, COLLECTOR_SPAN)
    cmu1 = float(feedback[1])

    # Base swept: the base capacitance holds Cmu too, whose change is taken
    # out before tauf is fitted
    transfer, _ = fit_sweep(base_sweep["time"], base_sweep["vbase"], base_sweep["icol"],
                            bias_volts, BASE_SPAN)
    if transfer[1] <= 0:
        raise ModelError("the collector current does not rise with the base voltage")
    static, capacitance = fit_sweep(base_sweep["time"], base_sweep["vbase"],
                                    base_sweep["ibase"], bias_volts, BASE_SPAN)
    capacitance[1] -= cmu1 * gain ** 2
    tauf, charge_error = transit_time(capacitance, transfer, BASE_SPAN)
    if tauf < 0:
        raise ModelError(f"the base capacitance falls as gm rises (tauf {tauf * 1e12:.3g} ps)")
    if charge_error > WORST_CHARGE_ERROR_PCT:
        raise ModelError(f"tauf times gm leaves {charge_error:.3g} % of the base capacitance's "
                         f"change unexplained, more than {WORST_CHARGE_ERROR_PCT} %")

    # The base current's own cube term, about 3 nA at 15 mV, lies under the
    # fit's rest of about 50 nA rms (model_cells at tt), so it takes the
    # collector current's shape, as ib = ic / beta would
    if transfer[2] <= 0:
        raise ModelError("the collector current has no positive square term")
    return {"gm2": transfer[2] / gain ** 2, "gm3": transfer[3] / gain ** 3,
            "gpi2": static[2] / gain ** 2,
            "gpi3": static[2] / transfer[2] * transfer[3] / gain ** 3,
            "tauf": tauf, "cmu1": cmu1, "slope": transfer[1],
            "charge_error_pct": charge_error}


def dc_slope(base_volts, collector_amps, bias_volts):
    """Slope of the DC transfer at the bias point, self-heating included."""
    delta = np.asarray(base_volts, dtype=float) - bias_volts
    current = np.asarray(collector_amps, dtype=float)
    if delta.shape != current.shape:
        raise ModelError("the transfer has unequal voltage and current columns")
    if not (np.all(np.isfinite(delta)) and np.all(np.isfinite(current))):
        raise ModelError("the transfer holds a value that is not finite")
    if delta.min() > -0.99 * DC_SPAN or delta.max() < 0.99 * DC_SPAN:
        raise ModelError(f"the transfer does not reach {DC_SPAN * 1e3:g} mV either side of the bias point")
    inside = np.abs(delta) <= DC_SPAN * (1 + 1e-6)
    delta, current = delta[inside], current[inside]
    if delta.size < LEAST_DC_POINTS:
        raise ModelError(f"the transfer has {delta.size} points, the fit needs {LEAST_DC_POINTS}")
    return float(np.polynomial.polynomial.polyfit(delta, current, DC_ORDER)[1])


# ----------------------------------------------------------------------------
# Reading the model_cells bench
# ----------------------------------------------------------------------------

def read_columns(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the {len(header)} named columns")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(data[:, index])
    return columns


def _complex(columns, name, path):
    parts = columns.get(name)
    if parts is None or len(parts) != 2:
        raise ModelError(f"{path}: no complex column {name}")
    return parts[0] + 1j * parts[1]


def two_port(folder, suffix, runs=("ac_base.txt", "ac_collector.txt")):
    """Y matrix of one cell from the base-driven and collector-driven runs."""
    folder = Path(folder)
    measured = []
    frequency = None
    for name in runs:
        path = folder / name
        columns = read_columns(path)
        if "frequency" not in columns:
            raise ModelError(f"{path}: no frequency column")
        freq = columns["frequency"][0]
        if frequency is not None and not np.allclose(freq, frequency):
            raise ModelError(f"{path}: its frequencies differ from the other run's")
        frequency = freq
        measured.append([_complex(columns, f"{kind}({node}_{suffix})", path)
                         for kind, node in (("v", "base"), ("v", "col"))]
                        + [_complex(columns, f"{current}_{suffix}", path)
                           for current in ("ib", "ic")])

    # Both runs as columns: I = Y V, so Y = I V^-1
    volts = np.stack([np.stack(run[:2], axis=-1) for run in measured], axis=-1)
    amps = np.stack([np.stack(run[2:], axis=-1) for run in measured], axis=-1)
    if np.any(np.abs(np.linalg.det(volts)) < 1e-12):
        raise ModelError(f"{folder}: the two drives are not independent")
    return frequency, amps @ np.linalg.inv(volts)


def emitter_impedance(folder, frequency):
    path = Path(folder) / "emitter.txt"
    columns = read_columns(path)
    if "frequency" not in columns or not np.allclose(columns["frequency"][0], frequency):
        raise ModelError(f"{path}: its frequencies differ from the two-port's")
    return _complex(columns, "v(zprobe)", path)


def read_sweep(path, suffix):
    columns = read_columns(path)
    sweep = {}
    for name in ("time", "vbase", "vcol", "ibase", "icol"):
        column = name if name == "time" else f"{name}_{suffix}"
        if column not in columns:
            raise ModelError(f"{path}: no column {column}")
        sweep[name] = columns[column][0]
    return sweep


def fit_cell(folder, suffix):
    """Every parameter of one cell, with the fit's worst error."""
    folder = Path(folder)
    frequency, y = two_port(folder, suffix)
    returned_frequency, returned = two_port(folder, suffix,
                                            ("ac_base_return.txt", "ac_collector_return.txt"))
    if not np.allclose(returned_frequency, frequency):
        raise ModelError(f"{folder}: the runs through the emitter return differ in frequency")
    emitter = emitter_impedance(folder, frequency)
    params = fit_linear(frequency, y, returned, emitter)
    bias = read_columns(folder / "bias.txt")
    name = f"vbase_{suffix}"
    if name not in bias:
        raise ModelError(f"{folder / 'bias.txt'}: no column {name}")
    bias_volts = bias[name][0][0]

    # Nonlinear terms from the isothermal sweeps, the DC slope for comparison
    sweeps = [read_sweep(folder / name, suffix)
              for name in ("sweep_base.txt", "sweep_collector.txt")]
    params.update(fit_nonlinear(*sweeps, bias_volts, params))
    dc = read_columns(folder / f"dc_{suffix}.txt")
    if "v-sweep" not in dc or "ic" not in dc:
        raise ModelError(f"{folder / f'dc_{suffix}.txt'}: no sweep or current column")
    params["dc_gm"] = dc_slope(dc["v-sweep"][0], dc["ic"][0], bias_volts)
    params["y_error_pct"] = 100 * float(max(np.max(relative_error(params, frequency, y)),
                                            np.max(relative_error(params, frequency, returned,
                                                                  emitter))))
    if params["y_error_pct"] > WORST_ERROR_PCT:
        raise ModelError(f"the model leaves a {params['y_error_pct']:.3g} % error in the two-port "
                         f"of {folder}, more than {WORST_ERROR_PCT} %")
    params["ic"] = float(bias[f"ic_{suffix}"][0][0])
    return params


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

# Printed figure, parameter and factor to the printed unit
FIGURES = (
    ("rb_{}_ohm",           "rb",               1),
    ("rpi_{}_ohm",          "rpi",              1),
    ("cpi_{}_ff",           "cpi",              1e15),
    ("cin_{}_ff",           "cin",              1e15),
    ("rin_{}_ohm",          "rin",              1),
    ("lin_{}_ph",           "lin",              1e12),
    ("cmu_{}_ff",           "cmu",              1e15),
    ("gm_{}_ms",            "gm",               1e3),
    ("tau_{}_ps",           "tau",              1e12),
    ("go_{}_ms",            "go",               1e3),
    ("co_{}_ff",            "co",               1e15),
    ("ro_{}_ohm",           "ro",               1),
    ("lo_{}_ph",            "lo",               1e12),
    ("gm2_{}_ma_v2",        "gm2",              1e3),
    ("gm3_{}_ma_v3",        "gm3",              1e3),
    ("gpi2_{}_ma_v2",       "gpi2",             1e3),
    ("gpi3_{}_ma_v3",       "gpi3",             1e3),
    ("tauf_{}_ps",          "tauf",             1e12),
    ("cmu1_{}_ff_v",        "cmu1",             1e15),
    ("charge_error_{}_pct", "charge_error_pct", 1),
    ("sweep_gm_{}_ms",      "slope",            1e3),
    ("dc_gm_{}_ms",         "dc_gm",            1e3),
    ("ic_{}_ma",            "ic",               1e3),
    ("y_error_{}_pct",      "y_error_pct",      1),
)


def figures(params, cell):
    return {name.format(cell): params[key] * factor for name, key, factor in FIGURES}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m brand.model FOLDER", file=sys.stderr)
        return 2
    try:
        for cell in ("a", "b"):
            for name, value in figures(fit_cell(argv[1], cell), cell).items():
                print(f"{name} = {value:.6g}")
    except ModelError as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
