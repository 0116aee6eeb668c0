# ----------------------------------------------------------------------------
# synth.py    Band-pass filter synthesis, canonical and Norton form
# ----------------------------------------------------------------------------
"""Element values of one BRAND line filter.

The canonical form follows Section II and the mirror-symmetric dual Norton
form follows Section III of "A Compact 77% Fractional Bandwidth CMOS
Band-Pass Distributed Amplifier With Mirror-Symmetric Norton Transforms"
(IEEE Journal of Solid-State Circuits, 2015).
"""

import argparse
import math
import sys
from dataclasses import dataclass, fields
from functools import reduce
from pathlib import Path

import numpy as np

VALUES_FILE = Path(__file__).resolve().parent.parent / "spice" / "brand_values.spice"

PROTOTYPE_TOLERANCE = 1e-3
SYMMETRY_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class SynthesisError(ValueError):
    pass


class BandEdgeError(SynthesisError):
    pass


class ImpedanceError(SynthesisError):
    pass


class PrototypeError(SynthesisError):
    pass


class SymmetryError(SynthesisError):
    pass


class TurnsRatioError(SynthesisError):
    pass


class NegativeElementError(SynthesisError):
    pass


# ----------------------------------------------------------------------------
# Butterworth prototype
# ----------------------------------------------------------------------------

def butterworth_prototype(order):
    """Return g1 to g(n+1) of the maximally flat prototype, the load last."""
    if order < 1:
        raise PrototypeError(f"prototype order must be at least 1, got {order}")
    values = [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    return tuple(values) + (1.0,)


def _matches_prototype(values):
    expected = butterworth_prototype(len(values) - 1)
    return all(math.isclose(value, target, rel_tol=PROTOTYPE_TOLERANCE)
               for value, target in zip(values, expected))


def _format_values(values):
    return "(" + ", ".join(f"{value:g}" for value in values) + ")"


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def check_band(f_low, f_high):
    if not (f_low > 0 and f_high > 0):
        raise BandEdgeError(
            f"band edges must be positive, got {f_low / 1e9:g} and {f_high / 1e9:g} GHz")
    if not f_high > f_low:
        raise BandEdgeError(
            f"band edges must be in rising order, got {f_low / 1e9:g} then {f_high / 1e9:g} GHz")


def check_impedance(z0):
    if not z0 > 0:
        raise ImpedanceError(f"Z0 must be positive, got {z0:g} ohm")


def check_prototype(values):
    order = len(values) - 1

    # A list that is a whole prototype by itself has no load entry, even when
    # its last g happens to be 1 (the third-order 1, 2, 1).
    if order < 1 or _matches_prototype(values + (1.0,)):
        raise PrototypeError(
            f"g-values {_format_values(values)} lack the unit load g{len(values) + 1} = 1")
    if not math.isclose(values[-1], 1.0):
        raise PrototypeError(
            f"g-values {_format_values(values)} lack the unit load, "
            f"g{order + 1} = {values[-1]:g} where 1 is needed")

    if not _matches_prototype(values):
        expected = butterworth_prototype(order)
        raise PrototypeError(
            f"g-values {_format_values(values)} are not the Butterworth prototype of order "
            f"{order}, which is {_format_values(expected)}")

    if order != 3:
        raise PrototypeError(
            f"the C-L-C line filter needs a third-order prototype, got order {order}")


@dataclass(frozen=True)
class FilterSpec:
    f_low: float = 20e9
    f_high: float = 32e9
    z0: float = 50.0
    g: tuple = (1.0, 2.0, 1.0, 1.0)
    turns: float = 2.0

    def __post_init__(self):
        object.__setattr__(self, "g", tuple(float(value) for value in self.g))
        check_band(self.f_low, self.f_high)
        check_impedance(self.z0)
        check_prototype(self.g)

    @property
    def f0(self):
        return math.sqrt(self.f_low * self.f_high)

    @property
    def omega0(self):
        return 2 * math.pi * self.f0

    @property
    def bandwidth(self):
        return 2 * math.pi * (self.f_high - self.f_low)


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

LABELS = {
    "c1": ("C1", "fF", 1e15),
    "l1": ("L1", "pH", 1e12),
    "l2": ("L2", "pH", 1e12),
    "c2": ("C2", "fF", 1e15),
    "c3": ("C3", "fF", 1e15),
    "l3": ("L3", "pH", 1e12),
    "ls": ("LS", "pH", 1e12),
    "lp": ("LP", "pH", 1e12),
    "lx": ("LX", "pH", 1e12),
}


@dataclass(frozen=True)
class CanonicalFilter:
    c1: float
    l1: float
    l2: float
    c2: float
    c3: float
    l3: float

    @property
    def inductance(self):
        return self.l1 + self.l2 + self.l3


@dataclass(frozen=True)
class NortonFilter:
    c1: float
    ls: float
    lp: float
    lx: float
    c2: float

    @property
    def inductance(self):
        return 2 * (self.ls + self.lp + self.lx)


def turns_window(canonical):
    """Return the open interval of N that keeps every Norton element positive."""
    return 1.0, 1.0 + canonical.l2 / (2 * canonical.l1)


def check_positive(network, note=""):
    for field in fields(network):
        value = getattr(network, field.name)
        if not value > 0:
            label, unit, scale = LABELS[field.name]
            if isinstance(network, NortonFilter) and field.name == "c2":
                label = "C2'"
            raise NegativeElementError(
                f"{label} comes out negative or zero ({value * scale:.4g} {unit}){note}")


def canonical_values(spec):
    g1, g2, g3 = spec.g[:3]
    bandwidth, omega0, z0 = spec.bandwidth, spec.omega0, spec.z0

    # The shunt coils are taken as Z0 BW / (g w0^2), so that each resonates
    # with its capacitor at w0. Equations (6) and (8) of "A Compact 77%
    # Fractional Bandwidth CMOS Band-Pass Distributed Amplifier With
    # Mirror-Symmetric Norton Transforms" (Section II) put g in the
    # numerator, which gives the same value only for g = 1.
    canonical = CanonicalFilter(
        c1=g1 / (bandwidth * z0),
        l1=bandwidth * z0 / (g1 * omega0**2),
        l2=g2 * z0 / bandwidth,
        c2=bandwidth / (g2 * omega0**2 * z0),
        c3=g3 / (bandwidth * z0),
        l3=bandwidth * z0 / (g3 * omega0**2),
    )
    check_positive(canonical)
    return canonical


def norton_section(series, turns):
    """Series inductance ahead of an ideal 1:N transformer, as a pi of coils.

    Returns the shunt arm at the outer port, L/(1 - N), the series arm, L/N,
    and the shunt arm at the transformer side, L/(N (N - 1)).
    """
    return series / (1 - turns), series / turns, series / (turns * (turns - 1))


def check_symmetry(canonical):
    ends = (("C1", "C3", canonical.c1, canonical.c3, 1e15, "fF"),
            ("L1", "L3", canonical.l1, canonical.l3, 1e12, "pH"))
    for first, last, first_value, last_value, scale, unit in ends:
        if not math.isclose(first_value, last_value, rel_tol=SYMMETRY_TOLERANCE):
            raise SymmetryError(
                f"unequal end values {first} = {first_value * scale:.4g} {unit} and "
                f"{last} = {last_value * scale:.4g} {unit}, and the mirror-symmetric "
                f"Norton form needs g1 = g3")


def norton_values(canonical, turns):
    check_symmetry(canonical)

    lowest, highest = turns_window(canonical)
    window = f"the Norton form of this band needs {lowest:g} < N < {highest:.4g}"
    if not turns > lowest:
        raise TurnsRatioError(f"turns ratio N = {turns:g} lies outside the window, {window}")

    # Each half of L2 is split into a part that goes through the transform and
    # a remainder. The part is (N - 1) L1, so that its outer shunt arm,
    # (N - 1) L1 / (1 - N) = -L1, cancels the end coil for any N. At N = 2
    # this is the published split into L1 and L2/2 - L1.
    transformed = (turns - 1) * canonical.l1
    remainder = canonical.l2 / 2 - transformed
    _, series_arm, shunt_arm = norton_section(transformed, turns)

    # The remainders and C2 lie between the 1:N and N:1 transformers of the
    # two transforms. Moved across the 1:N winding their impedance falls by
    # N^2, and the two transformers then cancel.
    norton = NortonFilter(
        c1=canonical.c1,
        ls=series_arm,
        lp=shunt_arm,
        lx=remainder / turns**2,
        c2=canonical.c2 * turns**2,
    )
    check_positive(norton, f", because {window} and N = {turns:g}")
    return norton


def synthesize(spec):
    canonical = canonical_values(spec)
    return canonical, norton_values(canonical, spec.turns)


# ----------------------------------------------------------------------------
# Two-port response
# ----------------------------------------------------------------------------

def _matrices(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(*(np.asarray(x, dtype=complex) for x in (a, b, c, d)))
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def series(impedance):
    return _matrices(1, impedance, 0, 1)


def shunt(admittance):
    return _matrices(1, 0, admittance, 1)


def transformer(turns, count):
    """Ideal 1:N transformer, V2 = N V1, repeated over count frequencies."""
    return _matrices(np.full(count, 1 / turns), 0, 0, turns)


def cascade(*stages):
    return reduce(np.matmul, stages)


def canonical_abcd(canonical, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return cascade(
        shunt(s * canonical.c1 + 1 / (s * canonical.l1)),
        series(s * canonical.l2 + 1 / (s * canonical.c2)),
        shunt(s * canonical.c3 + 1 / (s * canonical.l3)),
    )


def norton_abcd(norton, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return cascade(
        shunt(s * norton.c1),
        series(s * norton.ls),
        shunt(1 / (s * norton.lp)),
        series(s * norton.lx + 1 / (s * norton.c2) + s * norton.lx),
        shunt(1 / (s * norton.lp)),
        series(s * norton.ls),
        shunt(s * norton.c1),
    )


def s_parameters(abcd, z0):
    """S-matrix of a two-port between two z0 terminations, shape (f, 2, 2)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return _matrices(s11, s12, s21, s22)


def db(values):
    return 20 * np.log10(np.abs(values))


# ----------------------------------------------------------------------------
# Report and include file
# ----------------------------------------------------------------------------

SCALE_SUFFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "meg", 9: "g"}


def spice_number(value):
    if value == 0:
        return "0"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    exponent = min(max(exponent, -15), 9)
    return f"{value / 10**exponent:.6g}{SCALE_SUFFIXES[exponent]}"


def _cell(value, scale, unit):
    return "none" if value is None else f"{value * scale:.2f} {unit}"


def format_table(spec, canonical, norton):
    rows = [
        ("C1, C3", "end-node shunt", canonical.c1, norton.c1, 1e15, "fF"),
        ("L1, L3", "end-node shunt", canonical.l1, None, 1e12, "pH"),
        ("LS", "series arm at each end", None, norton.ls, 1e12, "pH"),
        ("LP", "shunt leg of each T", None, norton.lp, 1e12, "pH"),
        ("L2", "series", canonical.l2, None, 1e12, "pH"),
        ("LX", "series link, two", None, norton.lx, 1e12, "pH"),
        ("C2, C2'", "series", canonical.c2, norton.c2, 1e15, "fF"),
        ("Inductance", "per filter", canonical.inductance, norton.inductance, 1e12, "pH"),
    ]
    lines = [
        f"Band       {spec.f_low / 1e9:.3f} to {spec.f_high / 1e9:.3f} GHz",
        f"Centre     {spec.f0 / 1e9:.3f} GHz",
        f"Z0         {spec.z0:g} ohm",
        f"g-values   {', '.join(f'{value:g}' for value in spec.g)}",
        f"Turns      N = {spec.turns:g}",
        "",
        f"{'Element':<10} {'Position':<24} {'Canonical':>12} {'Norton':>12}",
    ]
    for label, position, left, right, scale, unit in rows:
        lines.append(f"{label:<10} {position:<24} {_cell(left, scale, unit):>12} "
                     f"{_cell(right, scale, unit):>12}")
    return "\n".join(lines) + "\n"


def render_values(spec, canonical, norton):
    groups = [
        ("Design point", [("synth_f0", spec.f0), ("synth_z0", spec.z0)]),
        ("Norton form", [
            ("synth_c1", norton.c1),
            ("synth_ls", norton.ls),
            ("synth_lp", norton.lp),
            ("synth_lx", norton.lx),
            ("synth_c2", norton.c2),
        ]),
        ("Canonical form, for reference", [
            ("synth_l1", canonical.l1),
            ("synth_l2", canonical.l2),
            ("synth_c2_canonical", canonical.c2),
        ]),
    ]
    width = max(len(name) for _, params in groups for name, _ in params)
    rule = "* " + "-" * 76
    lines = [
        rule,
        "* brand_values.spice    Generated by brand/synth.py, do not edit",
        rule,
        "* Rerun `python3 -m brand.synth` after any change to the synthesis.",
        f"* Band {spec.f_low / 1e9:g} to {spec.f_high / 1e9:g} GHz, Z0 {spec.z0:g} ohm, "
        f"g = {', '.join(f'{value:g}' for value in spec.g)}, N = {spec.turns:g}",
    ]
    for title, params in groups:
        lines += ["", f"* {title}"]
        lines += [f".param {name:<{width}} = {spice_number(value)}" for name, value in params]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brand.synth", description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if the include file differs from a fresh generation")
    parser.add_argument("--file", type=Path, default=VALUES_FILE, help="include file to write or check")
    options = parser.parse_args(argv)

    spec = FilterSpec()
    canonical, norton = synthesize(spec)
    text = render_values(spec, canonical, norton)

    if options.check:
        if not options.file.is_file():
            print(f"{options.file} is missing, run `python3 -m brand.synth`", file=sys.stderr)
            return 1
        if options.file.read_text() != text:
            print(f"{options.file} is out of date, run `python3 -m brand.synth`", file=sys.stderr)
            return 1
        print(f"{options.file} is up to date")
        return 0

    print(format_table(spec, canonical, norton), end="")
    options.file.write_text(text)
    try:
        shown = options.file.resolve().relative_to(Path.cwd())
    except ValueError:
        shown = options.file
    print(f"\nWrote {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
