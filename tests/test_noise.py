# ----------------------------------------------------------------------------
# test_noise.py    Noise figure and shares from a known noise listing
# ----------------------------------------------------------------------------
import math
import shutil

import pytest

from brand import noise
from conftest import CASES


# Input-referred density that puts a source density of `source` at 290 K,
# so that the noise figure is total over source
def referred(total, source):
    return total * math.sqrt(4 * noise.BOLTZMANN * 290 * 50) / source


def write(tmp_path, lines):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


KNOWN = [
    "frequency = 2.6000000000e+10",
    "onoise_spectrum = 2.0e-09",
    f"inoise_spectrum = {referred(2.0e-09, 1.0e-09):.10e}",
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
    lines = [f"inoise_spectrum = {referred(2.0e-09, 0.5e-09):.10e}" if line.startswith("inoise") else line
             for line in lines]
    result = noise.figures(noise.load(write(tmp_path, lines)))
    assert result["nf_26g_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)


# A source simulated at 317 K (temp=16.85 read from TNOM) is taken back to 290 K
def test_hot_source_is_taken_to_290_kelvin(tmp_path):
    scale = math.sqrt(317.0 / 290.0)
    lines = [line.replace("onoise_rsrc = 1.0e-09", f"onoise_rsrc = {scale * 1e-9:.10e}") for line in KNOWN]
    result = noise.figures(noise.load(write(tmp_path, lines)))
    expected = 10 * math.log10((4.0 - scale**2 + 1.0) / 1.0)
    assert result["nf_26g_db"] == pytest.approx(expected, abs=1e-9)
    assert result["nf_26g_db"] > 20 * math.log10(2.0 / scale)


def test_missing_referred_density_fails(tmp_path):
    lines = [line for line in KNOWN if not line.startswith("inoise")]
    with pytest.raises(noise.NoiseError, match="inoise_spectrum missing"):
        noise.load(write(tmp_path, lines))


def test_swapped_total_and_source_fail(tmp_path):
    lines = ["onoise_spectrum = 1.0e-09", "onoise_rsrc = 2.0e-09", "inoise_spectrum = 1.0e-09"]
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


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def write_sweep(tmp_path, rows, header="frequency onoise_spectrum onoise_rsrc inoise_spectrum"):
    path = tmp_path / "noise_sweep.txt"
    lines = [f" {header}"] + [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Total over source at 22, 26 and 29 GHz: 3, 2 and 4 (power 9, 4 and 16)
SWEEP = [(frequency, total, source, referred(total, source))
         for frequency, total, source in [(20e9, 5e-9, 1e-9), (22e9, 3e-9, 1e-9), (26e9, 2e-9, 1e-9),
                                          (29e9, 4e-9, 1e-9), (30e9, 8e-9, 1e-9)]]


def test_sweep_figure_at_each_point(tmp_path):
    result = noise.sweep_figures(noise.load_sweep(write_sweep(tmp_path, SWEEP)))
    assert result["nf_22g_db"] == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert result["nf_26g_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert result["nf_30g_db"] == pytest.approx(20 * math.log10(8), abs=1e-9)


def test_sweep_band_maximum_ignores_points_outside(tmp_path):
    result = noise.sweep_figures(noise.load_sweep(write_sweep(tmp_path, SWEEP)))
    assert result["nf_band_max_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_sweep_names_a_fractional_frequency():
    assert noise.point_name(25.3e9) == "nf_25p3g_db"
    assert noise.point_name(26e9) == "nf_26g_db"


def test_sweep_without_26_ghz_fails(tmp_path):
    rows = [row for row in SWEEP if row[0] != 26e9]
    with pytest.raises(noise.NoiseError, match="26 GHz"):
        noise.sweep_figures(noise.load_sweep(write_sweep(tmp_path, rows)))


def test_sweep_missing_source_column_fails(tmp_path):
    path = write_sweep(tmp_path, [row[:2] + row[3:] for row in SWEEP], header="frequency onoise_spectrum inoise_spectrum")
    with pytest.raises(noise.NoiseError, match="onoise_rsrc"):
        noise.load_sweep(path)


def test_sweep_short_row_fails(tmp_path):
    path = write_sweep(tmp_path, SWEEP)
    path.write_text(path.read_text() + " 3.1e10 1e-9\n")
    with pytest.raises(noise.NoiseError, match="fields"):
        noise.load_sweep(path)


def test_sweep_swapped_columns_fail(tmp_path):
    path = write_sweep(tmp_path, SWEEP, header="frequency onoise_rsrc onoise_spectrum inoise_spectrum")
    with pytest.raises(noise.NoiseError, match="exceeds"):
        noise.sweep_figures(noise.load_sweep(path))


def test_sweep_command_reads_signoff_dir(tmp_path, run_module):
    write_sweep(tmp_path, SWEEP)
    result = run_module("brand.noise", "--sweep", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "nf_26g_db = 6.0206" in result.stdout


def test_sweep_command_fails_without_output(tmp_path, run_module):
    result = run_module("brand.noise", "--sweep", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no noise output" in result.stderr


# ----------------------------------------------------------------------------
# 60 GHz variant
# ----------------------------------------------------------------------------

# Total over source of 3 at 60 GHz, with the generator names of an rppd
LISTING60 = CASES / "brand60_noise.txt"


def test_variant_names_its_figure_at_60_ghz():
    result = noise.figures(noise.load(LISTING60), noise.BRAND60)
    assert result["nf_60g_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert "nf_26g_db" not in result


def test_variant_shares_of_the_listing():
    result = noise.figures(noise.load(LISTING60), noise.BRAND60)
    assert result["share_q_xdut_xa_xq1_qnpn13g2_pct"] == pytest.approx(25.0)
    assert result["share_n_xdut_xtin_xr1_nr1_pct"] == pytest.approx(16.0)
    assert result["share_rsrc_pct"] == pytest.approx(100 / 9)
    assert result["share_rest_pct"] == pytest.approx(0.04)


def test_variant_refuses_a_listing_at_another_frequency(tmp_path):
    with pytest.raises(noise.NoiseError, match="26 GHz, not at the 60 GHz"):
        noise.figures(noise.load(write(tmp_path, KNOWN)), noise.BRAND60)


def test_k_band_refuses_a_listing_at_60_ghz():
    with pytest.raises(noise.NoiseError, match="60 GHz, not at the 26 GHz"):
        noise.figures(noise.load(LISTING60))


@pytest.mark.parametrize("arguments", [["--variant", "brand60"], ["--variant=brand60"]])
def test_variant_command_reads_signoff_dir(tmp_path, run_module, arguments):
    shutil.copy(LISTING60, tmp_path / "noise.txt")
    result = run_module("brand.noise", *arguments, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "nf_60g_db = 9.54243"


def test_command_refuses_an_unknown_variant(tmp_path, run_module):
    shutil.copy(LISTING60, tmp_path / "noise.txt")
    result = run_module("brand.noise", "--variant", "brand61", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unknown variant" in result.stderr


# Pad of 6 dB at 290 K, whose noise figure is its loss
def test_variant_reads_an_ngspice_noise_listing(tmp_path, run_ngspice, run_module):
    case = "noise_brand60_pi_pad.cir"
    shutil.copy(CASES / case, tmp_path / case)
    run_ngspice(tmp_path / case, tmp_path)
    result = run_module("brand.noise", "--variant", "brand60", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["nf_60g_db"]) == pytest.approx(20 * math.log10(10 ** (6 / 20)), abs=2e-3)
    assert float(printed["share_rsrc_pct"]) == pytest.approx(100 / 10 ** 0.6, abs=0.05)


def test_variant_sweep_needs_60_ghz(tmp_path):
    rows = [(frequency, total, source, referred(total, source))
            for frequency, total, source in [(57e9, 3e-9, 1e-9), (60e9, 2e-9, 1e-9), (64e9, 4e-9, 1e-9),
                                             (70e9, 8e-9, 1e-9)]]
    result = noise.sweep_figures(noise.load_sweep(write_sweep(tmp_path, rows)), noise.BRAND60)
    assert result["nf_60g_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert result["nf_band_max_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)
    with pytest.raises(noise.NoiseError, match="no point at 60 GHz"):
        noise.sweep_figures(noise.load_sweep(write_sweep(tmp_path, SWEEP)), noise.BRAND60)
