# ----------------------------------------------------------------------------
# test_model_bench.py    Two-tone figures and the model amplifier netlist
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brand import model, model_bench, twotone
from test_model import CELL, NONLINEAR

STEP = twotone.STEP
LOW, HIGH = twotone.TONES
GAIN_DB = 10.0
IIP3_DBM = 2.0


def amplitude(dbm):
    """Peak volts into 50 ohm for a power in dBm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def two_tone_output(level, iip3=IIP3_DBM, product_slope=3.0, settled=True):
    """Output of an amplifier with the given IIP3, over the two windows."""
    time = np.arange(int(round(2 * twotone.WINDOW / STEP))) * STEP
    fundamental = amplitude(level + GAIN_DB)
    product = amplitude(level + GAIN_DB - (product_slope - 1) * (iip3 - level))
    volts = fundamental * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
    volts += product * (np.cos(2 * math.pi * (2 * LOW - HIGH) * time + 0.3)
                        + np.cos(2 * math.pi * (2 * HIGH - LOW) * time + 1.1))
    if not settled:
        volts += 0.05 * fundamental * np.exp(-time / 1e-9) * np.cos(2 * math.pi * 13.3e9 * time)
    return time, volts


def write_output(path, time, volts):
    rows = "\n".join(f"{t:.10e} {v:.10e}" for t, v in zip(time, volts))
    path.write_text("time v(rfout)\n" + rows + "\n")


def write_two_tone(folder, **options):
    for level in model_bench.LEVELS:
        write_output(folder / f"twotone_{-level}", *two_tone_output(level, **options))
    return folder


# ----------------------------------------------------------------------------
# Tone power and intercept
# ----------------------------------------------------------------------------

def test_tone_power_of_a_known_sine():
    time = np.arange(10000) * STEP
    volts = amplitude(-20) * np.sin(2 * math.pi * 26e9 * time + 0.4)
    assert twotone.tone_dbm(volts, 26e9) == pytest.approx(-20, abs=1e-6)
    assert twotone.tone_dbm(volts, 25e9) < -200


def test_intercept_of_a_known_amplifier(tmp_path):
    result = model_bench.two_tone(write_two_tone(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=1e-3)
    assert result["gain_two_tone_db"] == pytest.approx(GAIN_DB, abs=1e-3)
    assert result["fundamental_slope"] == pytest.approx(1, abs=1e-4)
    assert result["im3_slope"] == pytest.approx(3, abs=1e-4)


def test_wrong_product_slope_is_refused(tmp_path):
    with pytest.raises(twotone.TwoToneError, match="im3_slope"):
        model_bench.two_tone(write_two_tone(tmp_path, product_slope=2.0))


def test_unsettled_run_is_refused(tmp_path):
    with pytest.raises(twotone.TwoToneError, match="settled"):
        model_bench.two_tone(write_two_tone(tmp_path, settled=False))


def test_uneven_samples_are_refused(tmp_path):
    write_two_tone(tmp_path)
    path = tmp_path / f"twotone_{-model_bench.LEVELS[0]}"
    time, volts = two_tone_output(model_bench.LEVELS[0])
    time[100:] += 0.3 * STEP
    write_output(path, time, volts)
    with pytest.raises(twotone.TwoToneError, match="apart"):
        model_bench.two_tone(tmp_path)


def test_intercept_from_the_command_line(tmp_path, capsys):
    write_two_tone(tmp_path)
    arguments = [f"{tmp_path / f'twotone_{-level}'}:{level}" for level in model_bench.LEVELS]
    assert twotone.main(["twotone", "-30", *arguments]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(IIP3_DBM, abs=1e-3)


def test_command_line_needs_two_levels(tmp_path):
    write_two_tone(tmp_path)
    assert twotone.main(["twotone", "-30", f"{tmp_path / 'twotone_30'}:-30"]) == 1


def test_missing_level_is_refused(tmp_path):
    write_two_tone(tmp_path)
    (tmp_path / f"twotone_{-model_bench.LEVELS[1]}").unlink()
    with pytest.raises(twotone.TwoToneError, match="missing"):
        model_bench.two_tone(tmp_path)


# ----------------------------------------------------------------------------
# Model amplifier netlist
# ----------------------------------------------------------------------------

EXTRACTED = """* cells
.subckt brand_cell_a IN OUT VB VE VSS
X0 OUT IN e VSS npn13g2 nx=1
.ends brand_cell_a
.subckt brand_term_in IN VSS
X0 IN VSS VSS rppd l=5u w=10u
.ends brand_term_in
.subckt brand_term_out IN VDD VSS
X0 IN VDD VSS rppd l=4u w=10u
.ends brand_term_out
"""


def fitted():
    return dict(CELL, **NONLINEAR)


def test_model_netlist_keeps_the_terminations():
    netlist = model_bench.model_netlist(EXTRACTED, {"a": fitted(), "b": fitted()}, 1.4)
    blocks = model_bench.subcircuits(netlist)
    assert set(blocks) == {"brand_term_in", "brand_term_out", "brand_cell_a", "brand_cell_b",
                           "brand_bias"}
    assert "rppd l=5u" in blocks["brand_term_in"]
    assert "npn13g2" not in netlist
    assert ".model brand_cell_model brand_cell" in netlist
    for name in ("brand_cell_a", "brand_cell_b"):
        for parameter in list(CELL) + list(model.NONLINEAR) + ["vce"]:
            assert f"{parameter}=" in blocks[name]


def test_model_netlist_needs_both_terminations():
    extracted = EXTRACTED.replace("brand_term_out", "brand_term_other")
    with pytest.raises(model_bench.BenchError, match="brand_term_out"):
        model_bench.model_netlist(extracted, {"a": fitted(), "b": fitted()}, 1.4)


def test_unclosed_subcircuit_is_refused():
    with pytest.raises(model_bench.BenchError, match="no .ends"):
        model_bench.subcircuits(".subckt brand_term_in IN VSS\nR1 IN VSS 50\n")
