# ----------------------------------------------------------------------------
# sparams.py    S-parameter figures of the sparam and isolation benches
# ----------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from brand.arguments import take_variant

GHZ = 1e9
REFERENCE_OHM = 50.0

BAND = (22 * GHZ, 29 * GHZ)
SWEEP = (1 * GHZ, 80 * GHZ)
CENTRE = 25.3 * GHZ
REJECTION_POINTS = {"rejection_10g_db": 10 * GHZ, "rejection_50g_db": 50 * GHZ}
# Below the band, where a supply resonance can raise a spur
BELOW_BAND = (1 * GHZ, 10 * GHZ)
SPOT = 26 * GHZ
# Above the specification's sweep, up to where the cells still have gain
HIGH = (80 * GHZ, 400 * GHZ)

# Widest grid step accepted inside each range. The bench sweeps in 0.1 GHz
# steps, and a coarser grid could step over a narrow mu dip or band-edge droop.
BAND_STEP = 0.1 * GHZ
SWEEP_STEP = 0.5 * GHZ
HIGH_STEP = 1 * GHZ

# Touchstone stores six digits, so 22 GHz may come back a few kHz off.
EDGE_TOLERANCE = 1e-6

# A zero transmission is reported as -300 dB rather than -inf.
FLOOR = 1e-15


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

# Ranges and points of each design, chosen by --variant. The ripple is taken
# over the band.
@dataclass(frozen=True)
class Variant:
    name: str
    band: tuple
    sweep: tuple
    centre: float
    rejection_points: dict
    spot: float
    high: tuple
    below_band: tuple = None
    band_step: float = BAND_STEP
    sweep_step: float = SWEEP_STEP
    high_step: float = HIGH_STEP

    @property
    def spot_name(self):
        return f"s21_{self.spot / GHZ:g}g_db"

    @property
    def figures(self):
        names = ("s21_min_db", "s21_min_freq_ghz", "s11_max_db", "s22_max_db",
                 *self.rejection_points, "mu_min", "mu_min_freq_ghz", "ripple_db", self.spot_name)
        if self.below_band:
            names += ("rejection_below_db", "rejection_below_freq_ghz")
        return names

    def file(self, mode=None):
        return self.name + {None: ".s2p", "--high": "_high.s2p", "--isolation": "_off.s2p"}[mode]


KBAND = Variant(
    name="brand", band=BAND, sweep=SWEEP, centre=CENTRE, rejection_points=REJECTION_POINTS,
    spot=SPOT, high=HIGH, below_band=BELOW_BAND)

BRAND60 = Variant(
    name="brand60", band=(57 * GHZ, 64 * GHZ), sweep=(1 * GHZ, 200 * GHZ), centre=60.5 * GHZ,
    rejection_points={"rejection_24g_db": 24 * GHZ, "rejection_120g_db": 120 * GHZ},
    spot=60 * GHZ, high=(200 * GHZ, 400 * GHZ))

VARIANTS = {variant.name: variant for variant in (KBAND, BRAND60)}

FIGURES = KBAND.figures
HIGH_FIGURES = ("mu_min_high", "mu_min_high_freq_ghz", "s11_max_high", "s22_max_high")
ISOLATION_FIGURES = ("pd_isolation_db", "pd_isolation_freq_ghz")


class SparamError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _check_cover(freq, low, high, step, name):
    inside = freq[(freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))]
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise SparamError(
            f"the grid {freq[0] / GHZ:g} to {freq[-1] / GHZ:g} GHz does not cover the {name}, "
            f"{low / GHZ:g} to {high / GHZ:g} GHz")
    widest = np.max(np.diff(np.concatenate(([low], inside, [high]))))
    if widest > step * (1 + 1e-3):
        raise SparamError(
            f"the grid has a {widest / GHZ:g} GHz step in the {name}, {low / GHZ:g} to "
            f"{high / GHZ:g} GHz, where at most {step / GHZ:g} GHz is accepted")


def _data_rows(path):
    count = 0
    for line in path.read_text(errors="replace").splitlines():
        text = line.split("!", 1)[0].strip()
        if text and text[0] not in "#[":
            count += 1
    return count


def load(path, high=False, band_only=False, variant=KBAND):
    path = Path(path)
    if not path.is_file():
        raise SparamError(f"{path} does not exist")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SparamError(f"cannot read {path} as Touchstone ({type(error).__name__}: {error})")

    if network.nports != 2:
        raise SparamError(f"{path} holds {network.nports} port(s), a two-port file is needed")

    # A Touchstone 1 reader takes a falling frequency as the start of noise
    # data and drops the rest without a word, so the rows are counted here.
    rows = _data_rows(path)
    if rows != len(network.f):
        raise SparamError(f"{path} holds {rows} data rows, but only {len(network.f)} were read")

    freq = network.f
    if len(freq) < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise SparamError(f"{path} has no rising frequency grid")
    if not np.all(np.isfinite(network.s)):
        raise SparamError(f"{path} holds values that are not finite")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise SparamError(f"{path} is not referred to {REFERENCE_OHM:g} ohm at both ports")

    if high:
        _check_cover(freq, *variant.high, variant.high_step, "sweep above the band")
    elif band_only:
        _check_cover(freq, *variant.band, variant.band_step, "band")
    else:
        _check_cover(freq, *variant.sweep, variant.sweep_step, "stability sweep")
        _check_cover(freq, *variant.band, variant.band_step, "band")
    return network


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def edwards_sinsky_mu(s):
    """Stability factor mu of the load side, shape (f,).

    scikit-rf offers only the Rollet factor, so mu is computed here as
    (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|).
    """
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11)**2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def edwards_sinsky_mu_source(s):
    """Stability factor mu' of the source side, shape (f,).

    (1 - |S22|^2) / (|S11 - conj(S22) Delta| + |S12 S21|), which is mu with
    the ports swapped.
    """
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s22)**2) / (np.abs(s11 - np.conj(s22) * delta) + np.abs(s12 * s21))


def _window(freq, low, high):
    return (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))


def figures(network, variant=KBAND):
    freq = network.f
    s = network.s
    s11_db, s21_db, s22_db = db(s[:, 0, 0]), db(s[:, 1, 0]), db(s[:, 1, 1])

    band = _window(freq, *variant.band)
    band_freq = freq[band]
    worst = np.argmin(s21_db[band])

    sweep = _window(freq, *variant.sweep)
    mu = edwards_sinsky_mu(s[sweep])
    least = np.argmin(mu)

    centre_db = np.interp(variant.centre, freq, s21_db)
    result = {
        "s21_min_db": s21_db[band][worst],
        "s21_min_freq_ghz": band_freq[worst] / GHZ,
        "s11_max_db": np.max(s11_db[band]),
        "s22_max_db": np.max(s22_db[band]),
        "mu_min": mu[least],
        "mu_min_freq_ghz": freq[sweep][least] / GHZ,
        "ripple_db": np.max(s21_db[band]) - np.min(s21_db[band]),
        variant.spot_name: np.interp(variant.spot, freq, s21_db),
    }
    for name, point in variant.rejection_points.items():
        result[name] = centre_db - np.interp(point, freq, s21_db)

    if variant.below_band:
        below = _window(freq, *variant.below_band)
        spur = np.argmax(s21_db[below])
        result["rejection_below_db"] = centre_db - s21_db[below][spur]
        result["rejection_below_freq_ghz"] = freq[below][spur] / GHZ

    names = variant.figures
    undefined = [name for name in names if math.isnan(result[name])]
    if undefined:
        raise SparamError(f"{', '.join(undefined)} came out undefined (NaN)")
    return {name: float(result[name]) for name in names}


def high_figures(network, variant=KBAND):
    """Stability above the specification's sweep, with |S11| and |S22| as ratios."""
    inside = _window(network.f, *variant.high)
    s = network.s[inside]
    mu = edwards_sinsky_mu(s)
    least = np.argmin(mu)
    result = {
        "mu_min_high": mu[least],
        "mu_min_high_freq_ghz": network.f[inside][least] / GHZ,
        "s11_max_high": np.max(np.abs(s[:, 0, 0])),
        "s22_max_high": np.max(np.abs(s[:, 1, 1])),
    }
    undefined = [name for name in HIGH_FIGURES if math.isnan(result[name])]
    if undefined:
        raise SparamError(f"{', '.join(undefined)} came out undefined (NaN)")
    return {name: float(result[name]) for name in HIGH_FIGURES}


def isolation_figures(network, variant=KBAND):
    """Greatest S21 in band, with the amplifier powered down."""
    inside = _window(network.f, *variant.band)
    s21_db = db(network.s[inside, 1, 0])
    worst = np.argmax(s21_db)
    result = {
        "pd_isolation_db": s21_db[worst],
        "pd_isolation_freq_ghz": network.f[inside][worst] / GHZ,
    }
    undefined = [name for name in ISOLATION_FIGURES if math.isnan(result[name])]
    if undefined:
        raise SparamError(f"{', '.join(undefined)} came out undefined (NaN)")
    return {name: float(result[name]) for name in ISOLATION_FIGURES}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def default_path(name="brand.s2p"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SparamError("no file given and SIGNOFF_DIR is not set")
    return Path(folder) / name


MODES = {
    "--high": HIGH_FIGURES,
    "--isolation": ISOLATION_FIGURES,
}


def parse(arguments):
    """Variant, mode and file of a command line, in any order."""
    variant, remaining = take_variant(arguments, VARIANTS, KBAND, SparamError)
    mode, files = None, []
    for argument in remaining:
        if argument in MODES:
            if mode:
                raise SparamError("takes one of --high and --isolation, not both")
            mode = argument
        else:
            files.append(argument)
    if len(files) > 1:
        raise SparamError("takes at most one argument, the Touchstone file, after --high or "
                          "--isolation if given")
    return variant, mode, (Path(files[0]) if files else None)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        variant, mode, path = parse(arguments)
        path = path or default_path(variant.file(mode))
        if mode == "--high":
            values = high_figures(load(path, high=True, variant=variant), variant)
        elif mode == "--isolation":
            values = isolation_figures(load(path, band_only=True, variant=variant), variant)
        else:
            values = figures(load(path, variant=variant), variant)
    except SparamError as error:
        print(f"brand.sparams: {error}", file=sys.stderr)
        return 1

    names = variant.figures if mode is None else MODES[mode]
    for name in names:
        value = values[name]
        print(f"{name} = {value:.4f}" if math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
