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
# Weak nonlinearity near the fit of cell A at tt
NONLINEAR = {"gm2": 0.58, "gm3": -1.24, "gpi2": 1.5e-3, "gpi3": -3.2e-3, "tauf": 0.2e-12,
             "cmu1": 1.4e-15}
# Polynomial of the collector current about the bias point (A, A/V, A/V2, A/V3)
TRANSFER = (6.5e-3, 0.119, 0.58, -1.24)
BIAS_VOLTS = 0.856
VCE = 1.4

# Sweeps of the model_cells bench: down, up and down again, cosine segments
LEAD = 60e-12
PASS = 300e-12
SWEEP_STEP = 0.2e-12


def transfer(volts):
    delta = volts - BIAS_VOLTS
    return sum(coefficient * delta ** power for power, coefficient in enumerate(TRANSFER))


def swing(time, amplitude):
    phase = np.clip(time / LEAD, 0, 1)
    lead_in = -amplitude * np.sin(np.pi / 2 * phase) ** 2
    up = -amplitude * np.cos(np.pi * (time - LEAD) / PASS)
    down = amplitude * np.cos(np.pi * (time - LEAD - PASS) / PASS)
    lead_out = -amplitude * np.cos(np.pi / 2 * (time - LEAD - 2 * PASS) / LEAD) ** 2
    return np.select([time < LEAD, time < LEAD + PASS, time < LEAD + 2 * PASS,
                      time < 2 * LEAD + 2 * PASS], [lead_in, up, down, lead_out], 0.0)


def sweep_columns(params, swept):
    """Pin voltages and currents of a cell that follows the model's equations."""
    time = np.arange(0, 2 * (LEAD + PASS), SWEEP_STEP)
    gain = model.dc_gain(params)
    base = swing(time, 0.03) if swept == "base" else np.zeros(time.size)
    collector = swing(time, 0.1) if swept == "collector" else np.zeros(time.size)
    v = gain * base
    charge = (model.base_charge(params, v) + model.feedback_charge(params, v - collector)
              + params["cin"] * base)
    feedback = model.feedback_charge(params, v - collector)
    ibase = model.base_current(params, v) + np.gradient(charge, time)
    icol = (TRANSFER[0] + model.collector_current(params, v) + params["go"] * collector
            - np.gradient(feedback, time) + params["co"] * np.gradient(collector, time))
    return {"time": time, "vbase": BIAS_VOLTS + base, "vcol": VCE + collector,
            "ibase": ibase, "icol": icol}


def synthetic(params=CELL, nonlinear=NONLINEAR, **changes):
    """Cell parameters whose pin transfer is TRANSFER, and whose base current
    has the collector current's cube term over its square term's beta."""
    gain = model.dc_gain(params)
    cell = dict(params, **dict(nonlinear, gm=TRANSFER[1] / gain, gm2=TRANSFER[2] / gain ** 2,
                               gm3=TRANSFER[3] / gain ** 3))
    cell.update(changes)
    cell["gpi3"] = cell["gpi2"] * cell["gm3"] / cell["gm2"]
    return cell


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
    for swept in ("base", "collector"):
        sweep = sweep_columns(synthetic(params), swept)
        names, columns = ["time"], [sweep["time"]]
        for cell in ("a", "b"):
            for name in ("vbase", "vcol", "ibase", "icol"):
                names.append(f"{name}_{cell}")
                columns.append(sweep[name])
        write_columns(folder / f"sweep_{swept}.txt", names, columns)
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

def fit_sweeps(params):
    return model.fit_nonlinear(sweep_columns(params, "base"), sweep_columns(params, "collector"),
                               BIAS_VOLTS, params)


def test_nonlinear_terms_fitted_back():
    params = synthetic()
    terms = fit_sweeps(params)
    for name in model.NONLINEAR:
        assert terms[name] == pytest.approx(params[name], rel=0.01), name
    assert terms["slope"] == pytest.approx(TRANSFER[1], rel=1e-3)
    assert terms["charge_error_pct"] < 1


@pytest.mark.parametrize("name, factor", [("tauf", 2), ("cmu1", 2), ("cmu1", -1), ("gpi2", 2),
                                          ("gpi2", -1), ("gm3", 2), ("gm3", -1)])
def test_nonlinear_term_follows_a_change_of_size_or_sign(name, factor):
    params = synthetic(**{name: factor * synthetic()[name]})
    terms = fit_sweeps(params)
    assert terms[name] == pytest.approx(params[name], rel=0.01)
    assert terms["gpi3"] == pytest.approx(params["gpi3"], rel=0.01)


def test_transfer_without_a_square_term_is_refused():
    params = synthetic(gm2=-NONLINEAR["gm2"])
    with pytest.raises(model.ModelError, match="square term"):
        fit_sweeps(params)


def test_charge_that_falls_as_gm_rises_is_refused():
    params = dict(synthetic(), tauf=-0.2e-12)
    with pytest.raises(model.ModelError, match="falls as gm rises"):
        fit_sweeps(params)


def test_charge_unlike_the_collector_current_is_refused():
    params = synthetic()
    base = sweep_columns(params, "base")
    delta = base["vbase"] - BIAS_VOLTS
    # A capacitance that rises with the cube of the offset, where gm is nearly straight
    base["ibase"] = base["ibase"] + 2e-9 / 0.015 ** 3 * delta ** 3 * np.gradient(delta, base["time"])
    with pytest.raises(model.ModelError, match="unexplained"):
        model.fit_nonlinear(base, sweep_columns(params, "collector"), BIAS_VOLTS, params)


def test_sweep_that_misses_the_bias_point_is_refused():
    params = synthetic()
    base = sweep_columns(params, "base")
    with pytest.raises(model.ModelError, match="either side"):
        model.fit_nonlinear(base, sweep_columns(params, "collector"), BIAS_VOLTS + 0.02, params)


def test_ramp_one_way_is_refused():
    params = synthetic()
    base = sweep_columns(params, "base")
    rising = slice(int(LEAD / SWEEP_STEP), int((LEAD + PASS) / SWEEP_STEP))
    base = {name: column[rising] for name, column in base.items()}
    with pytest.raises(model.ModelError, match="down, up and down"):
        model.fit_nonlinear(base, sweep_columns(params, "collector"), BIAS_VOLTS, params)


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def test_fit_cell_from_bench_files(tmp_path):
    fitted = model.fit_cell(write_bench(tmp_path), "b")
    assert fitted["gm"] == pytest.approx(CELL["gm"], rel=0.02)
    assert fitted["gm3"] * model.dc_gain(fitted) ** 3 == pytest.approx(TRANSFER[3], rel=0.01)
    assert fitted["tauf"] == pytest.approx(NONLINEAR["tauf"], rel=0.02)
    assert fitted["cmu1"] == pytest.approx(NONLINEAR["cmu1"], rel=0.02)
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
    (tmp_path / "sweep_collector.txt").unlink()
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


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH")
    osdi = folder / "brand_cell.osdi"
    subprocess.run([openvaf, str(ROOT / "veriloga" / "brand_cell.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    return osdi


@pytest.mark.parametrize("emitter", list(EMITTERS))
def test_compiled_model_matches_its_equations(tmp_path, ngspice, emitter):
    compile_model(tmp_path)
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


CURRENTS_DECK = """model currents
.model cellmodel brand_cell
vbase base 0 sin(0 30m 1g)
vcol col 0 sin({vce} 0.1 1.3g)
n1 base col 0 0 cellmodel {values}
.options reltol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
linearize v(base) v(col) i(vbase) i(vcol)
let ib = -i(vbase)
let ic = -i(vcol)
wrdata currents.txt v(base) v(col) ib ic
.endc
.end
"""
# Terms made large enough to stand out, with the base resistance, lag and
# pads out of the way, so that the pin currents follow the equations. Every
# capacitance and conductance stays positive over the swing.
LOUD = dict(CELL, rb=1e-3, tau=0.0, cin=0.0, co=0.0, gm2=1.0, gm3=-10.0, gpi2=0.01, gpi3=3.0,
            tauf=1e-12, cmu1=50e-15)


def test_compiled_model_currents_follow_the_equations(tmp_path, ngspice):
    osdi = compile_model(tmp_path)
    values = " ".join(f"{name}={LOUD[name]:.6g}" for name in list(model.LINEAR) + list(model.NONLINEAR))
    (tmp_path / "run.sp").write_text(CURRENTS_DECK.format(values=f"{values} vce={VCE}", vce=VCE))
    subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(osdi.parent)))
    data = model.read_columns(tmp_path / "currents.txt")
    time, v, collector = data["time"][0], data["v(base)"][0], data["v(col)"][0] - VCE
    u = v - collector

    def rate(values):
        return np.gradient(values, time)

    terms = {"gpi2": LOUD["gpi2"] * v ** 2, "gpi3": LOUD["gpi3"] * v ** 3,
             "tauf": LOUD["tauf"] * rate(LOUD["gm2"] * v ** 2 + LOUD["gm3"] * v ** 3),
             "cmu1": rate(0.5 * LOUD["cmu1"] * u ** 2)}
    base = (model.base_current(LOUD, v)
            + rate(model.base_charge(LOUD, v) + model.feedback_charge(LOUD, u)))
    collector_amps = (model.collector_current(LOUD, v) + LOUD["go"] * collector
                      - rate(model.feedback_charge(LOUD, u)))
    inside = time > 0.1e-9
    for name, term in terms.items():
        assert np.max(np.abs(data["ib"][0] - base)[inside]) < 0.01 * np.max(np.abs(term)), name
    assert np.max(np.abs(data["ic"][0] - collector_amps)[inside]) < 0.01 * np.max(np.abs(terms["cmu1"]))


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
