# ----------------------------------------------------------------------------
# test_model.py    Gain-cell model fit against synthetic two-ports
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from brand import model
from conftest import ROOT

FREQUENCY = np.linspace(5e9, 60e9, 56)
# Emitter return of 3 pH with 4 ohm across, as the amplifier carries it
RETURN = 1 / (1 / (0.032 + 2j * np.pi * FREQUENCY * 3e-12) + 1 / 4.0)

# Near the fit of cell A at tt
CELL = {"rb": 1.8, "rpi": 1.1e3, "cpi": 125e-15, "cin": 65e-15, "rin": 0.55, "lin": 20e-12,
        "cmu": 18.7e-15, "gm": 0.119, "tau": 0.47e-12, "go": 3.5e-5, "co": 160e-15,
        "ro": 0.46, "lo": 4.3e-12}
# Polynomial of the collector current about the bias point (A, A/V, A/V2, A/V3)
TRANSFER = (6.5e-3, 0.119, 0.58, -1.24)
BIAS_VOLTS = 0.856


def transfer(volts):
    delta = volts - BIAS_VOLTS
    return sum(coefficient * delta ** power for power, coefficient in enumerate(TRANSFER))


def write_columns(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_two_port(folder, y, suffix=""):
    names, base_run, collector_run = ["frequency"], [FREQUENCY], [FREQUENCY]
    for cell in ("a", "b"):
        names += [f"v(base_{cell})"] * 2 + [f"v(col_{cell})"] * 2
        names += [f"ib_{cell}"] * 2 + [f"ic_{cell}"] * 2
        for run, drive in ((base_run, (1, 0)), (collector_run, (0, 1))):
            volts = np.array(drive, dtype=complex)
            amps = y @ volts
            for value in (np.full(FREQUENCY.size, volts[0]), np.full(FREQUENCY.size, volts[1]),
                          amps[:, 0], amps[:, 1]):
                run += [np.real(value), np.imag(value)]
    write_columns(folder / f"ac_base{suffix}.txt", names, base_run)
    write_columns(folder / f"ac_collector{suffix}.txt", names, collector_run)


def write_bench(folder, params=CELL):
    """The files of the model_cells bench for two cells alike."""
    write_two_port(folder, model.admittance(params, FREQUENCY))
    write_two_port(folder, model.admittance(params, FREQUENCY, RETURN), "_return")
    write_columns(folder / "emitter.txt", ["frequency", "v(zprobe)", "v(zprobe)"],
                  [FREQUENCY, RETURN.real, RETURN.imag])

    write_columns(folder / "bias.txt", ["vdd", "vbase_a", "vbase_b", "ic_a", "ic_b"],
                  [[1.4], [BIAS_VOLTS], [BIAS_VOLTS], [TRANSFER[0]], [TRANSFER[0]]])
    sweep = np.linspace(BIAS_VOLTS - 0.03, BIAS_VOLTS + 0.03, 121)
    write_columns(folder / "ramp.txt", ["time", "vramp_a", "iramp_a", "vramp_b", "iramp_b"],
                  [np.arange(sweep.size) * 1e-12, sweep, transfer(sweep), sweep, transfer(sweep)])
    dc = np.linspace(BIAS_VOLTS - 0.02, BIAS_VOLTS + 0.02, 41)
    for suffix in ("a", "b"):
        write_columns(folder / f"dc_{suffix}.txt", ["v-sweep", "ic"], [dc, transfer(dc)])
    return folder


# ----------------------------------------------------------------------------
# Linear fit
# ----------------------------------------------------------------------------

def fit(params):
    return model.fit_linear(FREQUENCY, model.admittance(params, FREQUENCY),
                            model.admittance(params, FREQUENCY, RETURN), RETURN)


def test_fit_recovers_every_parameter():
    fitted = fit(CELL)
    for name, value in CELL.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name


def test_fit_with_the_emitter_grounded_alone_recovers_the_gain():
    fitted = model.fit_linear(FREQUENCY, model.admittance(CELL, FREQUENCY))
    for name in ("gm", "cmu", "tau", "co"):
        assert fitted[name] == pytest.approx(CELL[name], rel=0.02), name


def test_fit_follows_a_doubled_transconductance():
    fitted = fit(dict(CELL, gm=2 * CELL["gm"]))
    assert fitted["gm"] == pytest.approx(2 * CELL["gm"], rel=0.02)
    assert fitted["cmu"] == pytest.approx(CELL["cmu"], rel=0.02)


def test_fit_follows_a_doubled_feedback_capacitance():
    fitted = fit(dict(CELL, cmu=2 * CELL["cmu"]))
    assert fitted["cmu"] == pytest.approx(2 * CELL["cmu"], rel=0.02)
    assert fitted["gm"] == pytest.approx(CELL["gm"], rel=0.02)


def test_swapped_ports_are_refused():
    y = model.admittance(CELL, FREQUENCY)[:, ::-1, ::-1]
    with pytest.raises(model.ModelError, match="swapped"):
        model.fit_linear(FREQUENCY, y)


def test_fit_error_is_small_on_its_own_model():
    fitted = fit(CELL)
    returned = model.admittance(CELL, FREQUENCY, RETURN)
    assert np.max(model.relative_error(fitted, FREQUENCY, returned, RETURN)) < 1e-3


@pytest.mark.parametrize("case", ["short", "nan", "falling"])
def test_bad_two_port_is_refused(case):
    y = model.admittance(CELL, FREQUENCY)
    frequency = FREQUENCY
    if case == "short":
        frequency, y = frequency[:5], y[:5]
    elif case == "nan":
        y = y.copy()
        y[3, 1, 0] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(model.ModelError):
        model.fit_linear(frequency, y)


# ----------------------------------------------------------------------------
# Weak nonlinearity
# ----------------------------------------------------------------------------

def test_nonlinear_terms_from_the_transfer():
    sweep = np.linspace(BIAS_VOLTS - 0.03, BIAS_VOLTS + 0.03, 121)
    terms = model.fit_nonlinear(sweep, transfer(sweep), BIAS_VOLTS, CELL)
    gain = model.dc_gain(CELL)
    assert terms["slope"] == pytest.approx(TRANSFER[1], rel=1e-4)
    assert terms["gm2"] * gain ** 2 == pytest.approx(TRANSFER[2], rel=1e-3)
    assert terms["gm3"] * gain ** 3 == pytest.approx(TRANSFER[3], rel=1e-3)


def test_transfer_that_misses_the_bias_point_is_refused():
    sweep = np.linspace(BIAS_VOLTS, BIAS_VOLTS + 0.03, 61)
    with pytest.raises(model.ModelError, match="either side"):
        model.fit_nonlinear(sweep, transfer(sweep), BIAS_VOLTS, CELL)


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def test_fit_cell_from_bench_files(tmp_path):
    fitted = model.fit_cell(write_bench(tmp_path), "b")
    assert fitted["gm"] == pytest.approx(CELL["gm"], rel=0.02)
    assert fitted["gm3"] * model.dc_gain(fitted) ** 3 == pytest.approx(TRANSFER[3], rel=0.01)
    assert fitted["y_error_pct"] < 0.1


def test_main_prints_every_figure(tmp_path, capsys):
    assert model.main(["model", str(write_bench(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for cell in ("a", "b"):
        for name, _, _ in model.FIGURES:
            assert name.format(cell) in printed
    assert float(printed["gm_a_ms"]) == pytest.approx(1e3 * CELL["gm"], rel=0.02)


def test_missing_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "ramp.txt").unlink()
    assert model.main(["model", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "ac_base.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert model.main(["model", str(tmp_path)]) == 1


def test_truncated_row_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "ac_collector.txt"
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    assert model.main(["model", str(tmp_path)]) == 1


def test_poor_fit_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "ac_collector.txt"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    # An output resonance that the model has no element for
    index = names.index("ic_a")
    bump = 5e-3 / (1 + ((FREQUENCY - 30e9) / 1e9) ** 2)
    data[:, index] += bump
    write_columns(path, names, data.T)
    with pytest.raises(model.ModelError, match="error in the two-port"):
        model.fit_cell(tmp_path, "a")


# ----------------------------------------------------------------------------
# Compiled model against its equations
# ----------------------------------------------------------------------------

DECK = """model two-port
.model cellmodel brand_cell
vbase base 0 dc 0 ac 1
vcol col 0 dc 0 ac 0
n1 base col emitter 0 cellmodel {values}
{emitter}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 56 5e9 60e9
let ib = -i(vbase)
let ic = -i(vcol)
wrdata base.txt ib ic
alter vbase ac = 0
alter vcol ac = 1
ac lin 56 5e9 60e9
let ib = -i(vbase)
let ic = -i(vcol)
wrdata collector.txt ib ic
.endc
.end
"""


# Emitter grounded, or through 0.5 ohm and 3 pH in series
EMITTERS = {"grounded": ("r1 emitter 0 1e-9", None),
            "return": ("r1 emitter middle 0.5\nl1 middle 0 3p", 0.5 + 2j * np.pi * FREQUENCY * 3e-12)}


@pytest.mark.parametrize("emitter", list(EMITTERS))
def test_compiled_model_matches_its_equations(tmp_path, ngspice, emitter):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH")
    osdi = tmp_path / "brand_cell.osdi"
    subprocess.run([openvaf, str(ROOT / "veriloga" / "brand_cell.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    values = " ".join(f"{name}={value:.6g}" for name, value in CELL.items())
    lines, impedance = EMITTERS[emitter]
    (tmp_path / "run.sp").write_text(DECK.format(values=values, emitter=lines))
    subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))

    y = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    for column, name in enumerate(("base.txt", "collector.txt")):
        data = model.read_columns(tmp_path / name)
        np.testing.assert_allclose(data["frequency"][0], FREQUENCY)
        y[:, 0, column] = data["ib"][0] + 1j * data["ib"][1]
        y[:, 1, column] = data["ic"][0] + 1j * data["ic"][1]
    expected = model.admittance(CELL, FREQUENCY, impedance)
    np.testing.assert_allclose(y, expected, rtol=1e-6, atol=1e-9)


# ----------------------------------------------------------------------------
# Fit bench against the top level
# ----------------------------------------------------------------------------

def test_fit_bench_carries_the_top_level_emitter_return():
    top = (ROOT / "spice" / "brand_bpda.spice").read_text()
    bench = (ROOT / "benches" / "model_cells.sp").read_text()
    coils = set(re.findall(r"\ble_[ab]=(\S+)", top))
    assert coils and coils == set(re.findall(r"^\.param le_cell = (\S+)", bench, re.MULTILINE))
    damping = {" ".join(line.split()[4:]) for line in top.splitlines()
               if line.startswith(("XRVEA", "XRVEB"))}
    assert len(damping) == 1
    bench_damping = {" ".join(line.split()[4:]) for line in bench.splitlines()
                     if line.startswith(("xrvea", "xrveb", "xrvez"))}
    assert bench_damping == damping


def test_model_is_continuous_time():
    source = (ROOT / "veriloga" / "brand_cell.va").read_text()
    code = "\n".join(line.split("//")[0] for line in source.splitlines())
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "@"):
        assert name not in code, name
