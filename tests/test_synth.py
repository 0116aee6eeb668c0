# ----------------------------------------------------------------------------
# test_synth.py    Line filter synthesis and its generated include
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import replace

import numpy as np
import pytest

from brand import synth

PICO = 1e-12
FEMTO = 1e-15


@pytest.fixture(scope="module")
def design():
    spec = synth.FilterSpec()
    canonical, norton = synth.synthesize(spec)
    return spec, canonical, norton


def variant_design(name):
    spec = synth.variant_spec(name)
    return (spec, *synth.synthesize(spec))


def norton_of(name, canonical, port_turns, inner_turns=2.4):
    """Norton form of either variant, inner_turns only for brand60."""
    if name == "brand":
        return synth.norton_values(canonical, port_turns)
    return synth.unequal_norton_values(canonical, port_turns, inner_turns)


# ----------------------------------------------------------------------------
# Butterworth prototype
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", range(1, 10))
def test_prototype_follows_formula(order):
    k = np.arange(1, order + 1)
    expected = list(2 * np.sin((2 * k - 1) * np.pi / (2 * order))) + [1.0]
    assert synth.butterworth_prototype(order) == pytest.approx(expected, rel=1e-12)


# Rows of Table I of "A Compact 77% Fractional Bandwidth CMOS Band-Pass
# Distributed Amplifier With Mirror-Symmetric Norton Transforms" (IEEE Journal
# of Solid-State Circuits, 2015). Each row was checked against
# 2 sin((2k - 1) pi / 2n) and agrees within half of its last digit. The
# centre entries of rows 6 and 8 are truncated rather than rounded, so those
# rows are left out.
TABLE_I = {
    2: (1.4142, 1.4142, 1.0000),
    3: (1.0000, 2.0000, 1.0000, 1.0000),
    4: (0.7654, 1.8478, 1.8478, 0.7654, 1.0000),
    5: (0.6180, 1.6180, 2.0000, 1.6180, 0.6180, 1.0000),
    7: (0.4450, 1.2470, 1.8019, 2.0000, 1.8019, 1.2470, 0.4450, 1.0000),
}


@pytest.mark.parametrize("order", sorted(TABLE_I))
def test_prototype_matches_published_table(order):
    assert synth.butterworth_prototype(order) == pytest.approx(TABLE_I[order], abs=5e-5)


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

def test_centre_frequency(design):
    spec, _, _ = design
    assert spec.f0 == pytest.approx(25.3e9, abs=0.05e9)


@pytest.mark.parametrize("form, name, expected, unit, digits", [
    (1, "c1", 265.3, FEMTO, 0.05),
    (1, "l1", 149.2, PICO, 0.05),
    (1, "l2", 1326.3, PICO, 0.05),
    (1, "c2", 29.84, FEMTO, 0.005),
    (1, "c3", 265.3, FEMTO, 0.05),
    (1, "l3", 149.2, PICO, 0.05),
    (2, "c1", 265.3, FEMTO, 0.05),
    (2, "ls", 74.6, PICO, 0.05),
    (2, "lp", 74.6, PICO, 0.05),
    (2, "lx", 128.5, PICO, 0.05),
    (2, "c2", 119.4, FEMTO, 0.05),
], ids=lambda value: value if isinstance(value, str) else None)
def test_element_values(design, form, name, expected, unit, digits):
    # form 1 is the canonical filter, form 2 the Norton form
    assert getattr(design[form], name) / unit == pytest.approx(expected, abs=digits)


def test_total_inductance(design):
    _, canonical, norton = design
    assert canonical.inductance / PICO == pytest.approx(1624.7, abs=0.05)
    assert norton.inductance / PICO == pytest.approx(555.4, abs=0.05)


def test_resonators_tune_to_centre(design):
    spec, canonical, _ = design
    target = 1 / spec.omega0**2
    assert canonical.l1 * canonical.c1 == pytest.approx(target, rel=1e-12)
    assert canonical.l2 * canonical.c2 == pytest.approx(target, rel=1e-12)
    assert canonical.l3 * canonical.c3 == pytest.approx(target, rel=1e-12)


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def test_forms_agree(design):
    spec, canonical, norton = design
    freq = np.linspace(5e9, 60e9, 11001)
    s_canonical = synth.s_parameters(synth.canonical_abcd(canonical, freq), spec.z0)
    s_norton = synth.s_parameters(synth.norton_abcd(norton, freq), spec.z0)

    difference = synth.db(s_norton[:, 1, 0]) - synth.db(s_canonical[:, 1, 0])
    assert np.max(np.abs(difference)) < 0.05
    assert np.max(np.abs(s_norton - s_canonical)) < 1e-9


def test_canonical_response_is_the_butterworth_band_pass(design):
    spec, canonical, _ = design
    freq = np.array([spec.f_low, spec.f0, spec.f_high])
    s = synth.s_parameters(synth.canonical_abcd(canonical, freq), spec.z0)
    assert synth.db(s[:, 1, 0]) == pytest.approx([-10 * math.log10(2), 0.0, -10 * math.log10(2)],
                                                  abs=1e-9)


def test_forms_are_lossless(design):
    spec, _, norton = design
    freq = np.linspace(1e9, 90e9, 891)
    s = synth.s_parameters(synth.norton_abcd(norton, freq), spec.z0)
    power = np.abs(s[:, 0, 0])**2 + np.abs(s[:, 1, 0])**2
    assert power == pytest.approx(np.ones_like(power), abs=1e-12)


@pytest.mark.parametrize("turns", [2.0, 3.0, 0.5, -2.0])
def test_norton_identity_holds_for_any_turns_ratio(turns):
    inductance = 500 * PICO
    freq = np.linspace(1e9, 60e9, 60)
    s = 2j * np.pi * freq
    outer, arm, inner = synth.norton_section(inductance, turns)

    direct = synth.series(s * inductance)
    transformed = synth.cascade(
        synth.shunt(1 / (s * outer)),
        synth.series(s * arm),
        synth.shunt(1 / (s * inner)),
        synth.transformer(turns, len(freq)),
    )
    assert np.max(np.abs(transformed - direct)) < 1e-9 * np.max(np.abs(direct))


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("variant", list(synth.VARIANTS))
@pytest.mark.parametrize("arguments, error, words", [
    ({"f_low": 32e9, "f_high": 20e9}, synth.BandEdgeError, "rising order"),
    ({"f_low": 0.0}, synth.BandEdgeError, "positive"),
    ({"f_low": -20e9}, synth.BandEdgeError, "positive"),
    ({"z0": 0.0}, synth.ImpedanceError, "Z0 must be positive"),
    ({"z0": -50.0}, synth.ImpedanceError, "Z0 must be positive"),
    ({"g": (2, 1, 1, 1)}, synth.PrototypeError, "not the Butterworth prototype"),
    ({"g": (1, 2, 1)}, synth.PrototypeError, "lack the unit load"),
    ({"g": (1, 2, 1, 2)}, synth.PrototypeError, "lack the unit load"),
    ({"g": synth.butterworth_prototype(5)}, synth.PrototypeError, "third-order"),
])
def test_specification_refused(variant, arguments, error, words):
    with pytest.raises(error, match=words):
        synth.FilterSpec(**{**synth.VARIANTS[variant].spec, **arguments})


@pytest.mark.parametrize("variant", list(synth.VARIANTS))
def test_unequal_ends_refused(variant):
    spec, canonical, _ = variant_design(variant)
    lopsided = replace(canonical, c3=1.5 * canonical.c3, l3=canonical.l3 / 1.5)
    with pytest.raises(synth.SymmetryError, match="unequal end values"):
        norton_of(variant, lopsided, spec.turns, spec.inner_turns)


@pytest.mark.parametrize("variant", list(synth.VARIANTS))
@pytest.mark.parametrize("turns", [1.0, 0.5, -2.0, 0.0])
def test_turns_ratio_below_window_refused(variant, turns):
    _, canonical, _ = variant_design(variant)
    with pytest.raises(synth.TurnsRatioError, match="turns ratio"):
        norton_of(variant, canonical, turns)


@pytest.mark.parametrize("end", ["port-end", "inner-end"])
@pytest.mark.parametrize("turns", [1.0, 0.5, -2.0, 0.0])
def test_turns_ratio_below_window_names_its_end(end, turns):
    spec, canonical, _ = variant_design("brand60")
    ratios = {"port-end": spec.turns, "inner-end": spec.inner_turns, end: turns}
    words = f"{end} turns ratio N = {turns:g} lies outside the window"

    with pytest.raises(synth.TurnsRatioError, match=words):
        synth.unequal_norton_values(canonical, ratios["port-end"], ratios["inner-end"])

    arguments = {"turns": ratios["port-end"], "inner_turns": ratios["inner-end"]}
    with pytest.raises(synth.TurnsRatioError, match=words):
        synth.FilterSpec(**{**synth.VARIANTS["brand60"].spec, **arguments})


def test_turns_ratio_above_window_makes_lx_negative(design):
    _, canonical, _ = design
    lowest, highest = synth.turns_window(canonical)
    assert (lowest, highest) == pytest.approx((1.0, 1 + 1326.29 / (2 * 149.208)), rel=1e-5)
    with pytest.raises(synth.NegativeElementError, match="LX comes out negative"):
        synth.norton_values(canonical, 6.0)


@pytest.mark.parametrize("variant, words", [
    ("brand", "LX comes out negative"),
    ("brand60", "LX1 comes out negative .* port-end Norton section"),
])
def test_wide_band_makes_lx_negative(variant, words):
    spec = synth.FilterSpec(**{**synth.VARIANTS[variant].spec, "f_low": 10e9, "f_high": 60e9})
    with pytest.raises(synth.NegativeElementError, match=words):
        synth.synthesize(spec)


@pytest.mark.parametrize("variant", list(synth.VARIANTS))
def test_negative_element_check_covers_canonical_form(variant):
    _, canonical, _ = variant_design(variant)
    with pytest.raises(synth.NegativeElementError, match="L2 comes out negative"):
        synth.check_positive(replace(canonical, l2=-canonical.l2))


# ----------------------------------------------------------------------------
# Generated include
# ----------------------------------------------------------------------------

PARAMETERS = ["synth_f0", "synth_z0", "synth_c1", "synth_ls", "synth_lp", "synth_lx",
              "synth_c2", "synth_l1", "synth_l2", "synth_c2_canonical"]


def test_include_is_up_to_date(design):
    assert synth.VALUES_FILE.read_text() == synth.render_values(*design)


def test_include_check_command(run_module, tmp_path):
    assert run_module("brand.synth", "--check").returncode == 0

    stale = tmp_path / "brand_values.spice"
    stale.write_text(synth.VALUES_FILE.read_text().replace("synth_lx", "synth_lx_old"))
    result = run_module("brand.synth", "--check", "--file", str(stale))
    assert result.returncode != 0
    assert "out of date" in result.stderr

    result = run_module("brand.synth", "--check", "--file", str(tmp_path / "missing.spice"))
    assert result.returncode != 0


def test_include_says_it_is_generated():
    head = "\n".join(synth.VALUES_FILE.read_text().splitlines()[:4])
    assert "Generated by brand/synth.py" in head
    assert "do not edit" in head
    assert "python3 -m brand.synth" in head


def test_include_holds_exactly_the_parameters():
    names = re.findall(r"^\.param\s+(\w+)\s*=", synth.VALUES_FILE.read_text(), re.MULTILINE)
    assert names == PARAMETERS


def test_include_values_in_ngspice(design, read_params):
    spec, canonical, norton = design
    expected = {
        "synth_f0": spec.f0, "synth_z0": spec.z0, "synth_c1": norton.c1,
        "synth_ls": norton.ls, "synth_lp": norton.lp, "synth_lx": norton.lx,
        "synth_c2": norton.c2, "synth_l1": canonical.l1, "synth_l2": canonical.l2,
        "synth_c2_canonical": canonical.c2,
    }

    values = read_params([synth.VALUES_FILE], list(expected))
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name
