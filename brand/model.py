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
# Least values. The pads and their feeds may vanish, the rest may not.
FLOOR = {"rb": 0.01, "rpi": 1.0, "cpi": 1e-16, "cin": 0.0, "rin": 0.0, "lin": 0.0,
         "cmu": 1e-17, "gm": 1e-4, "tau": 0.0, "go": 0.0, "co": 0.0, "ro": 0.0, "lo": 0.0}

# Half-width of the transfer that the fit reads about the bias point, and
# the polynomial order that takes the derivatives from it
DC_SPAN = 0.015
DC_ORDER = 5
# Fewest frequencies and DC points that the fit accepts
LEAST_FREQUENCIES = 8
LEAST_DC_POINTS = 11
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
# Weak nonlinearity from the DC transfer
# ----------------------------------------------------------------------------

def fit_nonlinear(base_volts, collector_amps, bias_volts, params):
    """gm2 and gm3 of the internal voltage, and the slope at the pin.

    The sweep forces the base pin, so its derivatives are taken against the
    pin voltage and referred to the internal base-emitter voltage through the
    divider of rb and rpi.
    """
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
    coefficients = np.polynomial.polynomial.polyfit(delta, current, DC_ORDER)
    if coefficients[1] <= 0:
        raise ModelError("the collector current does not rise with the base voltage")
    gain = dc_gain(params)
    return {"gm2": coefficients[2] / gain ** 2, "gm3": coefficients[3] / gain ** 3,
            "slope": coefficients[1]}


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

    # Derivatives from the isothermal ramp, the DC slope for comparison
    ramp = read_columns(folder / "ramp.txt")
    volts, amps = (f"vramp_{suffix}", f"iramp_{suffix}")
    if volts not in ramp or amps not in ramp:
        raise ModelError(f"{folder / 'ramp.txt'}: no columns {volts} and {amps}")
    params.update(fit_nonlinear(ramp[volts][0], ramp[amps][0], bias_volts, params))
    dc = read_columns(folder / f"dc_{suffix}.txt")
    if "v-sweep" not in dc or "ic" not in dc:
        raise ModelError(f"{folder / f'dc_{suffix}.txt'}: no sweep or current column")
    params["dc_gm"] = fit_nonlinear(dc["v-sweep"][0], dc["ic"][0], bias_volts, params)["slope"]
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
    ("rb_{}_ohm",     "rb",          1),
    ("rpi_{}_ohm",    "rpi",         1),
    ("cpi_{}_ff",     "cpi",         1e15),
    ("cin_{}_ff",     "cin",         1e15),
    ("rin_{}_ohm",    "rin",         1),
    ("lin_{}_ph",     "lin",         1e12),
    ("cmu_{}_ff",     "cmu",         1e15),
    ("gm_{}_ms",      "gm",          1e3),
    ("tau_{}_ps",     "tau",         1e12),
    ("go_{}_ms",      "go",          1e3),
    ("co_{}_ff",      "co",          1e15),
    ("ro_{}_ohm",     "ro",          1),
    ("lo_{}_ph",      "lo",          1e12),
    ("gm2_{}_ma_v2",  "gm2",         1e3),
    ("gm3_{}_ma_v3",  "gm3",         1e3),
    ("ramp_gm_{}_ms", "slope",       1e3),
    ("dc_gm_{}_ms",   "dc_gm",       1e3),
    ("ic_{}_ma",      "ic",          1e3),
    ("y_error_{}_pct", "y_error_pct", 1),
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
