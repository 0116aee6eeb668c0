# ----------------------------------------------------------------------------
# synth.py    Band-pass filter synthesis, canonical and Norton form
# ----------------------------------------------------------------------------
"""Element values of the BRAND line filters.

The canonical form follows Section II and the mirror-symmetric dual Norton
form follows Section III of "A Compact 77% Fractional Bandwidth CMOS
Band-Pass Distributed Amplifier With Mirror-Symmetric Norton Transforms"
(IEEE Journal of Solid-State Circuits, 2015).

A line whose inner end sits above Z0 takes unequal turns ratios in its two
Norton sections, N_port at the port end and N_inner at the inner end, which
then sits at Z0 (N_inner / N_port)^2. This is the project's own use of the
transform of Section III, and with equal ratios it is the published form.
"""

import argparse
import math
import sys
from dataclasses import dataclass, fields
from functools import reduce
from pathlib import Path

import numpy as np

SPICE = Path(__file__).resolve().parent.parent / "spice"
VALUES_FILE = SPICE / "brand_values.spice"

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
# Variants
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    file: Path
    prefix: str
    spec: dict


# Specifications of the products' line filters, as FilterSpec arguments. The
# K-band line is the FilterSpec default. An inner_turns ratio other than
# turns raises the inner end to Z0 (inner_turns / turns)^2.
VARIANTS = {
    "brand": Variant(VALUES_FILE, "synth_", {}),
    "brand60": Variant(SPICE / "brand60_values.spice", "synth60_", {
        "f_low":       48.7e9,
        "f_high":      76.1e9,
        "z0":          50.0,
        "g":           (1.0, 2.0, 1.0, 1.0),
        "turns":       2.0,
        "inner_turns": 1.92,
    }),
}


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


def check_turns(turns, end):
    """Refuse a ratio below the window's lower edge, which is 1 for every band."""
    if not turns > 1:
        raise TurnsRatioError(
            f"{end} turns ratio N = {turns:g} lies outside the window, "
            f"the {end} Norton section needs N > 1")


@dataclass(frozen=True)
class FilterSpec:
    f_low: float = 20e9
    f_high: float = 32e9
    z0: float = 50.0
    g: tuple = (1.0, 2.0, 1.0, 1.0)
    turns: float = 2.0
    inner_turns: float = None

    def __post_init__(self):
        object.__setattr__(self, "g", tuple(float(value) for value in self.g))
        check_band(self.f_low, self.f_high)
        check_impedance(self.z0)
        check_prototype(self.g)

        # The two ratios set the inner impedance level, so they are refused
        # here already. The upper edges of their windows depend on the band
        # and are checked in the synthesis.
        if self.inner_turns is not None:
            check_turns(self.turns, "port-end")
            check_turns(self.inner_turns, "inner-end")

    @property
    def level(self):
        """Inner impedance over Z0, 1 for a line with equal ratios."""
        if self.inner_turns is None:
            return 1.0
        return (self.inner_turns / self.turns)**2

    @property
    def z_inner(self):
        return self.z0 * self.level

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
    "ls1": ("LS1", "pH", 1e12),
    "lp1": ("LP1", "pH", 1e12),
    "lx1": ("LX1", "pH", 1e12),
    "lx2": ("LX2", "pH", 1e12),
    "lp2": ("LP2", "pH", 1e12),
    "ls2": ("LS2", "pH", 1e12),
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


@dataclass(frozen=True)
class UnequalNortonFilter:
    c1: float
    ls1: float
    lp1: float
    lx1: float
    c2: float
    lx2: float
    lp2: float
    ls2: float
    c3: float

    @property
    def inductance(self):
        return self.ls1 + self.lp1 + self.lx1 + self.lx2 + self.lp2 + self.ls2


def turns_window(canonical):
    """Return the open interval of N that keeps every Norton element positive."""
    return 1.0, 1.0 + canonical.l2 / (2 * canonical.l1)


def inner_turns_window(canonical, level):
    """The same for the inner end, with level = inner impedance over Z0."""
    return 1.0, 1.0 + canonical.l2 * level / (2 * canonical.l3)


def check_positive(network, note="", names=None):
    for field in fields(network):
        if names is not None and field.name not in names:
            continue
        value = getattr(network, field.name)
        if not value > 0:
            label, unit, scale = LABELS[field.name]
            if isinstance(network, (NortonFilter, UnequalNortonFilter)) and field.name == "c2":
                label = "C2'"
            raise NegativeElementError(
                f"{label} comes out negative or zero ({value * scale:.4g} {unit}){note}")


def canonical_values(spec):
    g1, g2, g3 = spec.g[:3]
    bandwidth, omega0, z0, z_inner = spec.bandwidth, spec.omega0, spec.z0, spec.z_inner

    # The shunt coils are taken as Z0 BW / (g w0^2), so that each resonates
    # with its capacitor at w0. Equations (6) and (8) of "A Compact 77%
    # Fractional Bandwidth CMOS Band-Pass Distributed Amplifier With
    # Mirror-Symmetric Norton Transforms" (Section II) put g in the
    # numerator, which gives the same value only for g = 1. The last
    # resonator is at the inner end's level.
    canonical = CanonicalFilter(
        c1=g1 / (bandwidth * z0),
        l1=bandwidth * z0 / (g1 * omega0**2),
        l2=g2 * z0 / bandwidth,
        c2=bandwidth / (g2 * omega0**2 * z0),
        c3=g3 / (bandwidth * z_inner),
        l3=bandwidth * z_inner / (g3 * omega0**2),
    )
    check_positive(canonical)
    return canonical


def norton_section(series, turns):
    """Series inductance ahead of an ideal 1:N transformer, as a pi of coils.

    Returns the shunt arm at the outer port, L/(1 - N), the series arm, L/N,
    and the shunt arm at the transformer side, L/(N (N - 1)).
    """
    return series / (1 - turns), series / turns, series / (turns * (turns - 1))


def check_symmetry(canonical, level=1.0):
    # The inner end is compared at the port's level
    ends = (("C1", "C3", canonical.c1, canonical.c3 * level, 1e15, "fF"),
            ("L1", "L3", canonical.l1, canonical.l3 / level, 1e12, "pH"))
    referred = "" if level == 1 else " referred to Z0"
    for first, last, first_value, last_value, scale, unit in ends:
        if not math.isclose(first_value, last_value, rel_tol=SYMMETRY_TOLERANCE):
            raise SymmetryError(
                f"unequal end values {first} = {first_value * scale:.4g} {unit} and "
                f"{last} = {last_value * scale:.4g} {unit}{referred}, and the mirror-symmetric "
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


def unequal_norton_values(canonical, port_turns, inner_turns):
    # Both ratios are refused before the level is taken from them. The upper
    # edges of the windows come out below as a negative LX1 or LX2.
    check_turns(port_turns, "port-end")
    check_turns(inner_turns, "inner-end")
    level = (inner_turns / port_turns)**2
    check_symmetry(canonical, level)
    port_window = turns_window(canonical)
    inner_window = inner_turns_window(canonical, level)

    # Each end cancels its own shunt coil as in norton_values. The port half
    # of L2 is at Z0 and the inner half at the inner level. Across their
    # windings both fall to Z0 / N_port^2, which is the inner level over
    # N_inner^2, so the two transformers still cancel.
    port_part = (port_turns - 1) * canonical.l1
    inner_part = (inner_turns - 1) * canonical.l3
    _, port_arm, port_shunt = norton_section(port_part, port_turns)
    _, inner_arm, inner_shunt = norton_section(inner_part, inner_turns)

    norton = UnequalNortonFilter(
        c1=canonical.c1,
        ls1=port_arm,
        lp1=port_shunt,
        lx1=(canonical.l2 / 2 - port_part) / port_turns**2,
        c2=canonical.c2 * port_turns**2,
        lx2=(canonical.l2 * level / 2 - inner_part) / inner_turns**2,
        lp2=inner_shunt,
        ls2=inner_arm,
        c3=canonical.c3,
    )

    ends = (("port-end", port_turns, port_window, ("c1", "ls1", "lp1", "lx1", "c2")),
            ("inner-end", inner_turns, inner_window, ("lx2", "lp2", "ls2", "c3")))
    for end, turns, (lowest, highest), names in ends:
        note = (f", because the {end} Norton section of this band needs "
                f"{lowest:g} < N < {highest:.4g} and N = {turns:g}")
        check_positive(norton, note, names)
    return norton


def synthesize(spec):
    canonical = canonical_values(spec)
    if spec.inner_turns is None:
        return canonical, norton_values(canonical, spec.turns)
    return canonical, unequal_norton_values(canonical, spec.turns, spec.inner_turns)


def variant_spec(name):
    return FilterSpec(**VARIANTS[name].spec)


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


def canonical_abcd(canonical, freq, level=1.0):
    """Canonical filter, with an ideal transformer to the inner level ahead of its last resonator."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    stages = [
        shunt(s * canonical.c1 + 1 / (s * canonical.l1)),
        series(s * canonical.l2 + 1 / (s * canonical.c2)),
    ]
    if level != 1:
        stages.append(transformer(math.sqrt(level), s.size))
    stages.append(shunt(s * canonical.c3 + 1 / (s * canonical.l3)))
    return cascade(*stages)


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


def unequal_norton_abcd(norton, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return cascade(
        shunt(s * norton.c1),
        series(s * norton.ls1),
        shunt(1 / (s * norton.lp1)),
        series(s * norton.lx1 + 1 / (s * norton.c2) + s * norton.lx2),
        shunt(1 / (s * norton.lp2)),
        series(s * norton.ls2),
        shunt(s * norton.c3),
    )


def s_parameters(abcd, z0, z_load=None):
    """S-matrix of a two-port between z0 and z_load (z0 if None), shape (f, 2, 2)."""
    z_load = z0 if z_load is None else z_load
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a * z_load + b + c * z0 * z_load + d * z0
    s11 = (a * z_load + b - c * z0 * z_load - d * z0) / denominator
    s12 = 2 * (a * d - b * c) * math.sqrt(z0 * z_load) / denominator
    s21 = 2 * math.sqrt(z0 * z_load) / denominator
    s22 = (-a * z_load + b - c * z0 * z_load + d * z0) / denominator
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


def _table(header, rows):
    lines = header + ["", f"{'Element':<10} {'Position':<24} {'Canonical':>12} {'Norton':>12}"]
    for label, position, left, right, scale, unit in rows:
        lines.append(f"{label:<10} {position:<24} {_cell(left, scale, unit):>12} "
                     f"{_cell(right, scale, unit):>12}")
    return "\n".join(lines) + "\n"


def _header(spec):
    return [
        f"Band       {spec.f_low / 1e9:.3f} to {spec.f_high / 1e9:.3f} GHz",
        f"Centre     {spec.f0 / 1e9:.3f} GHz",
        f"Z0         {spec.z0:g} ohm",
        f"g-values   {', '.join(f'{value:g}' for value in spec.g)}",
    ]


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
    return _table(_header(spec) + [f"Turns      N = {spec.turns:g}"], rows)


def format_unequal_table(spec, canonical, norton):
    rows = [
        ("C1", "port-end shunt", canonical.c1, norton.c1, 1e15, "fF"),
        ("L1", "port-end shunt", canonical.l1, None, 1e12, "pH"),
        ("LS1", "series arm, port end", None, norton.ls1, 1e12, "pH"),
        ("LP1", "shunt leg, port end", None, norton.lp1, 1e12, "pH"),
        ("L2", "series", canonical.l2, None, 1e12, "pH"),
        ("LX1", "series link, port side", None, norton.lx1, 1e12, "pH"),
        ("C2, C2'", "series", canonical.c2, norton.c2, 1e15, "fF"),
        ("LX2", "series link, inner side", None, norton.lx2, 1e12, "pH"),
        ("LP2", "shunt leg, inner end", None, norton.lp2, 1e12, "pH"),
        ("LS2", "series arm, inner end", None, norton.ls2, 1e12, "pH"),
        ("L3", "inner-end shunt", canonical.l3, None, 1e12, "pH"),
        ("C3", "inner-end shunt", canonical.c3, norton.c3, 1e15, "fF"),
        ("Inductance", "per filter", canonical.inductance, norton.inductance, 1e12, "pH"),
    ]
    header = _header(spec) + [
        f"Inner end  {spec.z_inner:g} ohm",
        f"Turns      N = {spec.turns:g} at the port end, {spec.inner_turns:g} at the inner end",
    ]
    return _table(header, rows)


def _render(file_name, summary, groups):
    width = max(len(name) for _, params in groups for name, _ in params)
    rule = "* " + "-" * 76
    lines = [
        rule,
        f"* {file_name}    Generated by brand/synth.py, do not edit",
        rule,
        "* Rerun `python3 -m brand.synth` after any change to the synthesis.",
        *summary,
    ]
    for title, params in groups:
        lines += ["", f"* {title}"]
        lines += [f".param {name:<{width}} = {spice_number(value)}" for name, value in params]
    return "\n".join(lines) + "\n"


def render_values(spec, canonical, norton, prefix="synth_", file_name=VALUES_FILE.name):
    groups = [
        ("Design point", [(f"{prefix}f0", spec.f0), (f"{prefix}z0", spec.z0)]),
        ("Norton form", [
            (f"{prefix}c1", norton.c1),
            (f"{prefix}ls", norton.ls),
            (f"{prefix}lp", norton.lp),
            (f"{prefix}lx", norton.lx),
            (f"{prefix}c2", norton.c2),
        ]),
        ("Canonical form, for reference", [
            (f"{prefix}l1", canonical.l1),
            (f"{prefix}l2", canonical.l2),
            (f"{prefix}c2_canonical", canonical.c2),
        ]),
    ]
    summary = [f"* Band {spec.f_low / 1e9:g} to {spec.f_high / 1e9:g} GHz, Z0 {spec.z0:g} ohm, "
               f"g = {', '.join(f'{value:g}' for value in spec.g)}, N = {spec.turns:g}"]
    return _render(file_name, summary, groups)


def render_unequal_values(spec, canonical, norton, prefix, file_name):
    groups = [
        ("Design point", [
            (f"{prefix}f0", spec.f0),
            (f"{prefix}z0", spec.z0),
            (f"{prefix}z_inner", spec.z_inner),
            (f"{prefix}n_port", spec.turns),
            (f"{prefix}n_inner", spec.inner_turns),
        ]),
        ("Coil Q frequency", [(f"{prefix}fq", spec.f0)]),
        ("Norton form, from the port end", [
            (f"{prefix}c1", norton.c1),
            (f"{prefix}ls1", norton.ls1),
            (f"{prefix}lp1", norton.lp1),
            (f"{prefix}lx1", norton.lx1),
            (f"{prefix}c2", norton.c2),
            (f"{prefix}lx2", norton.lx2),
            (f"{prefix}lp2", norton.lp2),
            (f"{prefix}ls2", norton.ls2),
            (f"{prefix}c3", norton.c3),
        ]),
        ("Canonical form, for reference", [
            (f"{prefix}l1", canonical.l1),
            (f"{prefix}l2", canonical.l2),
            (f"{prefix}c2_canonical", canonical.c2),
            (f"{prefix}l3", canonical.l3),
        ]),
    ]
    summary = [
        f"* Band {spec.f_low / 1e9:g} to {spec.f_high / 1e9:g} GHz, Z0 {spec.z0:g} ohm, "
        f"g = {', '.join(f'{value:g}' for value in spec.g)}",
        f"* N = {spec.turns:g} at the port end and N = {spec.inner_turns:g} at the inner end, "
        f"which sits at {spec.z_inner:g} ohm",
    ]
    return _render(file_name, summary, groups)


def generate(name):
    """Synthesize one variant and return its spec, both forms and its include text."""
    variant = VARIANTS[name]
    spec = variant_spec(name)
    canonical, norton = synthesize(spec)
    if spec.inner_turns is None:
        text = render_values(spec, canonical, norton, variant.prefix, variant.file.name)
        table = format_table(spec, canonical, norton)
    else:
        text = render_unequal_values(spec, canonical, norton, variant.prefix, variant.file.name)
        table = format_unequal_table(spec, canonical, norton)
    return spec, canonical, norton, text, table


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _shown(path):
    try:
        return path.resolve().relative_to(Path.cwd())
    except ValueError:
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brand.synth", description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if an include file differs from a fresh generation")
    parser.add_argument("--variant", action="append", choices=list(VARIANTS),
                        help="variant to write or check, may be repeated (default every variant)")
    parser.add_argument("--file", type=Path,
                        help="include file to write or check in place of the variant's own, "
                             "for one variant only (brand unless --variant names another)")
    options = parser.parse_args(argv)

    names = options.variant or (["brand"] if options.file else list(VARIANTS))
    if options.file and len(names) > 1:
        parser.error("--file takes exactly one variant")

    failed = False
    for index, name in enumerate(names):
        _, _, _, text, table = generate(name)
        path = options.file or VARIANTS[name].file

        if options.check:
            if not path.is_file():
                print(f"{path} is missing, run `python3 -m brand.synth`", file=sys.stderr)
                failed = True
            elif path.read_text() != text:
                print(f"{path} is out of date, run `python3 -m brand.synth`", file=sys.stderr)
                failed = True
            else:
                print(f"{path} is up to date")
            continue

        if index:
            print()
        print(f"Variant    {name}")
        print(table, end="")
        path.write_text(text)
        print(f"\nWrote {_shown(path)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
