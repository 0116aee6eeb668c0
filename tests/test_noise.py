# ----------------------------------------------------------------------------
# test_noise.py    Noise figure and shares from a known noise listing
# ----------------------------------------------------------------------------
import math

import pytest

from brand import noise


def write(tmp_path, lines):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


KNOWN = [
    "frequency = 2.6000000000e+10",
    "onoise_spectrum = 2.0e-09",
    "onoise_rsrc = 1.0e-09",
    "onoise_rsrc_thermal = 1.0e-09",
    "onoise_q.xdut.xa.xq1.qnpn13g2 = 1.5e-09",
    "onoise_q.xdut.xa.xq1.qnpn13g2_rb = 1.0e-09",
    "onoise_n.xdut.xtin.xr1.nr1 = 0.5e-09",
    "onoise_n.xdut.xtin.xr1.nr1_body thermal noise = 0.5e-09",
    "onoise_r.xdut.xlsb1.r1 = 0.01e-09",
]


# Noise figure
def test_figure_is_total_over_source(tmp_path):
    result = noise.figures(noise.load(write(tmp_path, KNOWN)))
    assert result["nf_26g_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_factor_of_two_in_source_is_seen(tmp_path):
    lines = [line.replace("onoise_rsrc = 1.0e-09", "onoise_rsrc = 0.5e-09") for line in KNOWN]
    result = noise.figures(noise.load(write(tmp_path, lines)))
    assert result["nf_26g_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)


def test_swapped_total_and_source_fail(tmp_path):
    lines = ["onoise_spectrum = 1.0e-09", "onoise_rsrc = 2.0e-09"]
    with pytest.raises(noise.NoiseError, match="exceeds"):
        noise.figures(noise.load(write(tmp_path, lines)))


# Device shares
def test_shares_are_power_ratios(tmp_path):
    result = noise.figures(noise.load(write(tmp_path, KNOWN)))
    assert result["share_rsrc_pct"] == pytest.approx(25.0)
    assert result["share_q_xdut_xa_xq1_qnpn13g2_pct"] == pytest.approx(56.25)
    assert result["share_n_xdut_xtin_xr1_nr1_pct"] == pytest.approx(6.25)


def test_generators_are_not_counted_twice(tmp_path):
    totals = noise.device_totals(noise.load(write(tmp_path, KNOWN)))
    assert set(totals) == {"rsrc", "q.xdut.xa.xq1.qnpn13g2", "n.xdut.xtin.xr1.nr1", "r.xdut.xlsb1.r1"}


def test_small_shares_are_summed(tmp_path):
    result = noise.figures(noise.load(write(tmp_path, KNOWN)))
    assert "share_r_xdut_xlsb1_r1_pct" not in result
    assert result["share_rest_pct"] == pytest.approx(100 * (0.01 / 2.0) ** 2)


# Bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise output"):
        noise.load(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="unparsed"):
        noise.load(write(tmp_path, KNOWN + ["onoise_x 1.0e-09"]))


def test_bad_number_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.load(write(tmp_path, KNOWN + ["onoise_x = abc"]))


def test_missing_source_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="onoise_rsrc missing"):
        noise.load(write(tmp_path, [line for line in KNOWN if not line.startswith("onoise_rsrc")]))


def test_main_exits_non_zero_without_file(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().out == ""
