# ----------------------------------------------------------------------------
# test_twotone.py    Circuit two-tone record beside the model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brand import twotone

STEP = twotone.STEP
LOW, HIGH = twotone.TONES
GAIN_DB = 10.0


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def window(level, iip3):
    """One window of an amplifier's output with the given IIP3."""
    time = np.arange(int(round(twotone.WINDOW / STEP))) * STEP
    fundamental = amplitude(level + GAIN_DB)
    product = amplitude(level + GAIN_DB - 2 * (iip3 - level))
    volts = fundamental * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
    return volts + product * (np.cos(2 * math.pi * (2 * LOW - HIGH) * time + 0.3)
                              + np.cos(2 * math.pi * (2 * HIGH - LOW) * time + 1.1))


def write_corner(folder, corner, first, second):
    """Runs of one corner at both levels, IIP3 first then second by window."""
    for level in twotone.CIRCUIT_LEVELS:
        run = folder / f"{corner}_tone_dbm_{float(level):.1f}"
        run.mkdir(parents=True)
        volts = np.concatenate([window(level, first), window(level, second)])
        time = 150e-9 + np.arange(volts.size) * STEP
        rows = "\n".join(f"{t:.12e} {v:.10e}" for t, v in zip(time, volts))
        (run / "twotone").write_text("time v(rfout)\n" + rows + "\n")


def write_model(folder, corner, iip3, lines=None):
    run = folder / corner
    run.mkdir(parents=True)
    text = lines if lines is not None else f"gm_ratio_b_a = 0.903\niip3_dbm = {iip3}\nim3_slope = 3\n"
    (run / "command.log").write_text(text)


def record_folders(tmp_path, corners):
    circuit, models = tmp_path / "circuit", tmp_path / "model"
    for corner, (first, second, model_iip3) in corners.items():
        write_corner(circuit, corner, first, second)
        write_model(models, corner, model_iip3)
    return circuit, models


def rows(lines):
    header = lines[0].split()
    return {line.split()[0]: dict(zip(header, line.split())) for line in lines[1:]}


def test_record_of_known_windows(tmp_path):
    circuit, models = record_folders(tmp_path, {"tt": (1.0, 1.1, 1.5), "slow_hot": (3.0, 2.5, 2.0)})
    table = rows(twotone.record(circuit, models, ("tt", "slow_hot")))
    assert float(table["tt"]["first_dbm"]) == pytest.approx(1.0, abs=0.01)
    assert float(table["tt"]["second_dbm"]) == pytest.approx(1.1, abs=0.01)
    assert float(table["tt"]["change_db"]) == pytest.approx(0.1, abs=0.01)
    assert table["tt"]["settled"] == "yes"
    assert float(table["tt"]["model_error_db"]) == pytest.approx(0.4, abs=0.01)
    assert float(table["tt"]["im3_slope"]) == pytest.approx(3, abs=0.01)
    assert table["slow_hot"]["settled"] == "no"
    assert float(table["slow_hot"]["change_db"]) == pytest.approx(-0.5, abs=0.01)
    assert float(table["slow_hot"]["model_error_db"]) == pytest.approx(-0.5, abs=0.01)


def test_record_from_the_command_line(tmp_path, capsys):
    circuit, models = record_folders(tmp_path, {corner: (0.5, 0.5, 0.7)
                                                for corner in twotone.CORNERS})
    assert twotone.main(["twotone", "record", str(circuit), str(models)]) == 0
    table = rows(capsys.readouterr().out.splitlines())
    assert set(table) == set(twotone.CORNERS)


def test_missing_corner_fails(tmp_path):
    circuit, models = record_folders(tmp_path, {"tt": (1.0, 1.0, 1.0)})
    assert twotone.main(["twotone", "record", str(circuit), str(models)]) == 1


@pytest.mark.parametrize("lines", ["", "iip3_dbm = 1\niip3_dbm = 2\n", "iip3_dbm = x1\n"])
def test_garbled_model_log_fails(tmp_path, lines):
    circuit = tmp_path / "circuit"
    write_corner(circuit, "tt", 1.0, 1.0)
    write_model(tmp_path / "model", "tt", None, lines)
    with pytest.raises(twotone.TwoToneError):
        twotone.record(circuit, tmp_path / "model", ("tt",))
