# ----------------------------------------------------------------------------
# test_synth60.py    60 GHz line filter synthesis and its include
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import fields, replace

import numpy as np
import pytest

from brand import synth

PICO = 1e-12
FEMTO = 1e-15

VARIANT = synth.VARIANTS["brand60"]


@pytest.fixture(scope="module")
def design():
    spec = synth.variant_spec("brand60")
    canonical, norton = synth.synthesize(spec)
    return spec, canonical, norton


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

def test_design_point(design):
    spec, _, _ = design
    assert spec.f0 == pytest.approx(60.88e9, abs=0.005e9)
    assert spec.z0 == 50.0
    assert spec.z_inner == pytest.approx(46.08, rel=1e-12)
    assert (spec.turns, spec.inner_turns) == (2.0, 1.92)


@pytest.mark.parametrize("name, expected, unit, digits", [
    ("c1", 116.2, FEMTO, 0.05),
    ("ls1", 29.4, PICO, 0.05),
    ("lp1", 29.4, PICO, 0.05),
    ("lx1", 57.9, PICO, 0.05),
    ("c2", 47.1, FEMTO, 0.05),
    ("lx2", 59.1, PICO, 0.05),
    ("lp2", 28.2, PICO, 0.05),
    ("ls2", 26.0, PICO, 0.05),
    ("c3", 126.1, FEMTO, 0.05),
])
def test_norton_values(design, name, expected, unit, digits):
    assert getattr(design[2], name) / unit == pytest.approx(expected, abs=digits)


def test_canonical_values_follow_the_two_levels(design):
    spec, canonical, _ = design
    z_inner = spec.z0 * (spec.inner_turns / spec.turns)**2
    assert canonical.c1 == pytest.approx(1 / (spec.bandwidth * spec.z0), rel=1e-12)
    assert canonical.l1 == pytest.approx(spec.bandwidth * spec.z0 / spec.omega0**2, rel=1e-12)
    assert canonical.l2 == pytest.approx(2 * spec.z0 / spec.bandwidth, rel=1e-12)
    assert canonical.c3 == pytest.approx(1 / (spec.bandwidth * z_inner), rel=1e-12)
    assert canonical.l3 == pytest.approx(spec.bandwidth * z_inner / spec.omega0**2, rel=1e-12)

    target = 1 / spec.omega0**2
    for inductance, capacitance in ((canonical.l1, canonical.c1), (canonical.l2, canonical.c2),
                                    (canonical.l3, canonical.c3)):
        assert inductance * capacitance == pytest.approx(target, rel=1e-12)


@pytest.mark.parametrize("turns", [1.5, 2.0, 3.0])
def test_equal_ratios_give_the_symmetric_form(turns):
    canonical = synth.canonical_values(synth.FilterSpec())
    symmetric = synth.norton_values(canonical, turns)
    unequal = synth.unequal_norton_values(canonical, turns, turns)
    pairs = {"c1": "c1", "ls1": "ls", "lp1": "lp", "lx1": "lx", "c2": "c2",
             "lx2": "lx", "lp2": "lp", "ls2": "ls", "c3": "c1"}
    for field in fields(unequal):
        assert getattr(unequal, field.name) == pytest.approx(
            getattr(symmetric, pairs[field.name]), rel=1e-12), field.name
    assert unequal.inductance == pytest.approx(symmetric.inductance, rel=1e-12)


def test_equal_ratios_in_the_specification_give_the_symmetric_form():
    spec = synth.FilterSpec(turns=2.0, inner_turns=2.0)
    assert spec.z_inner == spec.z0
    _, norton = synth.synthesize(spec)
    assert norton.ls1 / PICO == pytest.approx(74.6, abs=0.05)
    assert norton.lp2 / PICO == pytest.approx(74.6, abs=0.05)
    assert norton.lx1 == pytest.approx(norton.lx2, rel=1e-12)


def test_turns_windows(design):
    spec, canonical, _ = design
    level = (spec.inner_turns / spec.turns)**2
    highest = 1 + spec.g[0] * spec.g[1] * (spec.omega0 / spec.bandwidth)**2 / 2
    assert synth.turns_window(canonical) == pytest.approx((1.0, highest), rel=1e-12)
    assert synth.inner_turns_window(canonical, level) == pytest.approx((1.0, highest), rel=1e-12)


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def reference_abcd(spec, freq):
    """Canonical filter at Z0 followed by an ideal transformer to the inner level."""
    at_port = synth.canonical_values(replace(spec, inner_turns=None))
    return synth.cascade(synth.canonical_abcd(at_port, freq),
                         synth.transformer(spec.inner_turns / spec.turns, len(freq)))


def test_norton_form_matches_canonical_with_transformer(design):
    spec, _, norton = design
    freq = np.linspace(10e9, 150e9, 14001)
    s_reference = synth.s_parameters(reference_abcd(spec, freq), spec.z0, spec.z_inner)
    s_norton = synth.s_parameters(synth.unequal_norton_abcd(norton, freq), spec.z0, spec.z_inner)

    difference = synth.db(s_norton[:, 1, 0]) - synth.db(s_reference[:, 1, 0])
    assert np.max(np.abs(difference)) < 0.05
    assert np.max(np.abs(s_norton - s_reference)) < 1e-9


def test_canonical_form_with_its_inner_level(design):
    spec, canonical, _ = design
    freq = np.linspace(10e9, 150e9, 1401)
    reference = reference_abcd(spec, freq)
    mixed = synth.canonical_abcd(canonical, freq, spec.level)
    assert np.max(np.abs(mixed - reference)) < 1e-9 * np.max(np.abs(reference))


def test_band_edges_and_centre(design):
    spec, _, norton = design
    freq = np.array([spec.f_low, spec.f0, spec.f_high])
    s = synth.s_parameters(synth.unequal_norton_abcd(norton, freq), spec.z0, spec.z_inner)
    assert synth.db(s[:, 1, 0]) == pytest.approx([-10 * math.log10(2), 0.0, -10 * math.log10(2)],
                                                  abs=1e-9)


def test_norton_form_is_lossless(design):
    spec, _, norton = design
    freq = np.linspace(1e9, 200e9, 1991)
    s = synth.s_parameters(synth.unequal_norton_abcd(norton, freq), spec.z0, spec.z_inner)
    for row in (0, 1):
        power = np.abs(s[:, row, 0])**2 + np.abs(s[:, row, 1])**2
        assert power == pytest.approx(np.ones_like(power), abs=1e-12)


def test_mismatched_load_shows_the_level(design):
    spec, _, norton = design
    s = synth.s_parameters(synth.unequal_norton_abcd(norton, [spec.f0]), spec.z0)
    expected = (spec.z_inner - spec.z0) / (spec.z_inner + spec.z0)
    assert abs(s[0, 0, 0]) == pytest.approx(abs(expected), rel=1e-9)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("port_turns, inner_turns, words", [
    (2.0, 8.0, "LX2 comes out negative .* inner-end Norton section of this band needs "
               r"1 < N < 5\.936 and N = 8"),
    (8.0, 2.4, "LX1 comes out negative .* port-end Norton section of this band needs "
               r"1 < N < 5\.936 and N = 8"),
])
def test_turns_ratio_above_window_makes_lx_negative(port_turns, inner_turns, words):
    spec = synth.FilterSpec(**{**VARIANT.spec, "turns": port_turns, "inner_turns": inner_turns})
    with pytest.raises(synth.NegativeElementError, match=words):
        synth.synthesize(spec)


def test_inner_end_alone_beyond_its_window():
    # At 30 to 70 GHz both windows end at 2.31, between the ratios 2 and 2.4
    spec = synth.FilterSpec(**{**VARIANT.spec, "f_low": 30e9, "f_high": 70e9, "inner_turns": 2.4})
    canonical = synth.canonical_values(spec)
    assert synth.turns_window(canonical)[1] == pytest.approx(2.3125, rel=1e-12)
    with pytest.raises(synth.NegativeElementError,
                       match="LX2 comes out negative .* inner-end Norton section"):
        synth.synthesize(spec)


# ----------------------------------------------------------------------------
# Generated include
# ----------------------------------------------------------------------------

PARAMETERS = ["synth60_f0", "synth60_z0", "synth60_z_inner", "synth60_n_port", "synth60_n_inner",
              "synth60_fq", "synth60_c1", "synth60_ls1", "synth60_lp1", "synth60_lx1",
              "synth60_c2", "synth60_lx2", "synth60_lp2", "synth60_ls2", "synth60_c3",
              "synth60_l1", "synth60_l2", "synth60_c2_canonical", "synth60_l3"]


def expected_values(spec, canonical, norton):
    return {
        "synth60_f0": spec.f0, "synth60_z0": spec.z0, "synth60_z_inner": spec.z_inner,
        "synth60_n_port": spec.turns, "synth60_n_inner": spec.inner_turns,
        "synth60_fq": spec.f0,
        "synth60_c1": norton.c1, "synth60_ls1": norton.ls1, "synth60_lp1": norton.lp1,
        "synth60_lx1": norton.lx1, "synth60_c2": norton.c2, "synth60_lx2": norton.lx2,
        "synth60_lp2": norton.lp2, "synth60_ls2": norton.ls2, "synth60_c3": norton.c3,
        "synth60_l1": canonical.l1, "synth60_l2": canonical.l2,
        "synth60_c2_canonical": canonical.c2, "synth60_l3": canonical.l3,
    }


def test_include_is_up_to_date():
    assert VARIANT.file.read_text() == synth.generate("brand60")[3]


def test_include_check_command_covers_both_files(run_module, tmp_path):
    result = run_module("brand.synth", "--check")
    assert result.returncode == 0
    assert synth.VALUES_FILE.name in result.stdout
    assert VARIANT.file.name in result.stdout

    stale = tmp_path / VARIANT.file.name
    stale.write_text(VARIANT.file.read_text().replace("synth60_lx2", "synth60_lx2_old"))
    result = run_module("brand.synth", "--check", "--variant", "brand60", "--file", str(stale))
    assert result.returncode != 0
    assert "out of date" in result.stderr

    result = run_module("brand.synth", "--check", "--variant", "brand60",
                        "--file", str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_include_says_it_is_generated():
    head = VARIANT.file.read_text().splitlines()[:4]
    reference = synth.VALUES_FILE.read_text().splitlines()[:4]
    assert head[1] == "* brand60_values.spice    Generated by brand/synth.py, do not edit"
    assert [head[0], head[2], head[3]] == [reference[0], reference[2], reference[3]]


def test_include_holds_exactly_the_parameters():
    names = re.findall(r"^\.param\s+(\w+)\s*=", VARIANT.file.read_text(), re.MULTILINE)
    assert names == PARAMETERS


def test_includes_have_no_common_parameter():
    pattern = re.compile(r"^\.param\s+(\w+)\s*=", re.MULTILINE)
    kband = set(pattern.findall(synth.VALUES_FILE.read_text()))
    assert not kband & set(pattern.findall(VARIANT.file.read_text()))


def test_include_values_in_ngspice(design, read_params):
    # Both includes are read in one deck, so that a clash of names would show
    expected = expected_values(*design)
    expected["synth_lx"] = synth.synthesize(synth.FilterSpec())[1].lx

    values = read_params([synth.VALUES_FILE, VARIANT.file], list(expected))
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name
