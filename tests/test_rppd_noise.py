# ----------------------------------------------------------------------------
# test_rppd_noise.py    Thermal noise of a 50 ohm rppd against ideal
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27

# About 260 ohm/sq of body plus the contact resistance of both heads.
WIDTH = 4e-6
LENGTH = 0.5e-6
RPPD = f"rppd w={WIDTH} l={LENGTH} b=0"


@pytest.fixture
def simulate(run_ngspice, kit_root, tmp_path):
    """Write a deck into a folder of its own, run it and return folder and log."""

    def run(name, lines, kit=False):
        folder = tmp_path / name
        folder.mkdir()
        deck = folder / f"{name}.cir"
        library = f".lib {kit_root / 'libs.tech' / 'ngspice' / 'models' / 'cornerRES.lib'} res_typ"
        deck.write_text("\n".join([lines[0]] + ([library] if kit else []) + lines[1:]) + "\n")
        log = run_ngspice(deck, folder, kit=kit_root if kit else None)
        assert "Using KLU" not in log, "the deck ran on KLU, which breaks .noise"
        return folder, log

    return run


def noise_lines(title, device):
    return [
        title,
        ".temp 27",
        "Vin in 0 dc 0 ac 1",
        device,
        ".control",
        "set num_threads=1",
        "noise v(out) Vin dec 2 1e6 1e11",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def read_noise(folder):
    rows = np.loadtxt(folder / "noise.txt", ndmin=2)
    return rows[:, 0], rows[:, 1]


def test_rppd_noise_matches_ideal_resistor(simulate):
    # DC resistance
    _, log = simulate("dc", [
        "rppd resistance",
        ".temp 27",
        "Vtest a 0 dc 0.01",
        f"Xr a 0 0 {RPPD}",
        ".control",
        "set num_threads=1",
        "op",
        "print 0.01 / (-i(Vtest))",
        ".endc",
        ".end",
    ], kit=True)
    found = re.search(r"^0\.01 / \(-i\(vtest\)\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    assert found, f"no resistance in the log:\n{log}"
    resistance = float(found.group(1))
    assert resistance == pytest.approx(50, rel=0.05)

    # Output noise of both
    rppd_folder, _ = simulate("rppd", noise_lines("rppd noise", f"Xr in out 0 {RPPD}"), kit=True)
    freq, rppd_noise = read_noise(rppd_folder)
    ideal_folder, _ = simulate("ideal", noise_lines("ideal resistor noise",
                                                    f"Rideal in out {resistance!r}"))
    ideal_freq, ideal_noise = read_noise(ideal_folder)

    assert len(freq) == 11
    assert freq == pytest.approx(ideal_freq)
    assert ideal_noise == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN * resistance), rel=0.01)
    assert rppd_noise == pytest.approx(ideal_noise, rel=0.10)
