# ----------------------------------------------------------------------------
# test_wake.py    Wake-up time and final gain from known envelopes
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brand import wake

NS = 1e-9
STEP = 2e-12
VDD = 1.4
SOURCE = 0.02


# ----------------------------------------------------------------------------
# Waveforms as the wake bench writes them
# ----------------------------------------------------------------------------

def ramp(time, start, level_from, level_to, edge=0.1 * NS):
    share = np.clip((time - start) / edge, 0, 1)
    return level_from + share * (level_to - level_from)


def enable(time, rises, falls, edge=0.1 * NS):
    points, levels = [0.0], [0.0]
    for when, low, high in sorted([(rise, 0.0, VDD) for rise in rises] + [(fall, VDD, 0.0) for fall in falls]):
        points += [when, when + edge]
        levels += [low, high]
    return np.interp(time, points, levels)


def settling_db(time, rise, end, final_db, tau, depth_db=20.0):
    """Gain that starts depth_db below final_db and closes in with tau in dB."""
    on = (time >= rise) & (time < end)
    gain = np.full_like(time, final_db - 40.0)
    gain[on] = final_db - depth_db * np.exp(-(time[on] - rise) / tau)
    return gain


def waveforms(time, gain_db, enable_level, phase=0.7):
    source = SOURCE * np.sin(2 * math.pi * wake.TONE_HZ * time)
    output = SOURCE / 2 * 10 ** (gain_db / 20) * np.sin(2 * math.pi * wake.TONE_HZ * time + phase)
    return {"time": time, "source": source, "output": output, "enable": enable_level,
            "supply": np.full_like(time, VDD)}


def two_wakes(first_final=10.0, second_final=10.0, first_tau=10 * NS, second_tau=10 * NS,
              rises=(10 * NS, 130 * NS), on=100 * NS):
    time = np.arange(0, rises[1] + on, STEP)
    falls = (rises[0] + on,)
    gain = np.where(time < rises[1],
                    settling_db(time, rises[0] + 0.05 * NS, falls[0] + 0.2 * NS, first_final, first_tau),
                    settling_db(time, rises[1] + 0.05 * NS, time[-1] + 1, second_final, second_tau))
    return waveforms(time, gain, enable(time, rises, falls))


def write(path, data, columns=wake.COLUMNS):
    keys = ("time", "source", "output", "enable", "supply")
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    for row in zip(*(data[key] for key in keys)):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_amplitude_of_a_whole_window():
    time = np.arange(0, 3 * NS, STEP)
    signal = 0.3 * np.cos(2 * math.pi * wake.TONE_HZ * time + 1.1) + 0.5
    assert wake.amplitude(time, signal, 1 * NS, 1 * NS + wake.WINDOW) == pytest.approx(0.3, rel=1e-4)


def test_amplitude_on_an_uneven_grid():
    time = np.sort(np.concatenate((np.arange(0, 3 * NS, 3e-12), np.arange(1e-12, 3 * NS, 7e-12))))
    signal = 0.3 * np.sin(2 * math.pi * wake.TONE_HZ * time)
    assert wake.amplitude(time, signal, 1 * NS, 1 * NS + wake.WINDOW) == pytest.approx(0.3, rel=2e-3)


@pytest.mark.parametrize("gain_db", [6.0, -12.0])
def test_window_gain_against_available_power(gain_db):
    time = np.arange(0, 5 * NS, STEP)
    data = waveforms(time, np.full_like(time, gain_db), np.zeros_like(time))
    centres, gains = wake.window_gains(data, 0.3 * NS, 4.4 * NS)
    assert len(gains) == 4
    assert centres[0] == pytest.approx(0.3 * NS + wake.WINDOW / 2)
    assert gains == pytest.approx(gain_db, abs=1e-3)


def test_wake_time_of_an_exponential_envelope():
    values = wake.figures(two_wakes(first_tau=10 * NS, second_tau=5 * NS))
    # 20 dB closing in with tau from the EN crossing reaches 1 dB after tau ln 20
    assert values["wake_first_1db_ns"] == pytest.approx(10 * math.log(20), abs=0.3)
    assert values["wake_second_1db_ns"] == pytest.approx(5 * math.log(20), abs=0.3)
    assert values["wake_first_final_db"] == pytest.approx(10.0, abs=3e-3)


@pytest.mark.parametrize("first_tau, second_tau", [(10 * NS, 5 * NS), (5 * NS, 10 * NS)])
def test_wake_takes_the_slower_wake_up(first_tau, second_tau):
    values = wake.figures(two_wakes(first_tau=first_tau, second_tau=second_tau))
    assert values["wake_1db_ns"] == pytest.approx(10 * math.log(20), abs=0.3)
    assert values["wake_1db_ns"] == max(values["wake_first_1db_ns"], values["wake_second_1db_ns"])


@pytest.mark.parametrize("first, second", [(10.0, 10.3), (10.3, 10.0)])
def test_repeat_is_the_size_of_the_difference(first, second):
    values = wake.figures(two_wakes(first_final=first, second_final=second))
    assert values["wake_repeat_db"] == pytest.approx(0.3, abs=1e-3)
    assert values["wake_first_final_db"] == pytest.approx(first, abs=3e-3)
    assert values["wake_second_final_db"] == pytest.approx(second, abs=3e-3)


def test_wake_is_timed_from_the_rising_edge():
    early = wake.figures(two_wakes(rises=(10 * NS, 130 * NS)))
    late = wake.figures(two_wakes(rises=(15 * NS, 135 * NS)))
    assert late["wake_first_1db_ns"] == pytest.approx(early["wake_first_1db_ns"], abs=0.05)


def test_enable_threshold_is_half_the_supply():
    time = np.arange(0, 14 * NS, STEP)
    level = np.where(time < 7 * NS, ramp(time, 2 * NS, 0, VDD, edge=4 * NS),
                     ramp(time, 8 * NS, 0, VDD, edge=4 * NS))
    data = waveforms(time, np.zeros_like(time), level)
    data["supply"] = np.full_like(time, 1.0)
    (first_rise, first_end), (second_rise, _) = wake.on_intervals(data)
    assert first_rise == pytest.approx(2 * NS + 4 * NS * 0.5 / VDD, abs=1e-14)
    assert second_rise == pytest.approx(8 * NS + 4 * NS * 0.5 / VDD, abs=1e-14)
    assert first_end == pytest.approx(7 * NS - wake.GUARD, abs=STEP)


def test_supply_ramp_gives_no_false_edge():
    data = two_wakes()
    data["supply"] = ramp(data["time"], 0.2 * NS, 0, VDD, edge=5 * NS)
    data["enable"][: int(5 * NS / STEP)] = 1e-9 * np.sin(np.arange(int(5 * NS / STEP)))
    rises = [rise for rise, _ in wake.on_intervals(data)]
    assert rises == pytest.approx([10.05 * NS, 130.05 * NS], abs=1e-3 * NS)


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------

def test_refuses_a_gain_still_moving():
    with pytest.raises(wake.WakeError, match="moved by"):
        wake.figures(two_wakes(first_tau=40 * NS))


def test_refuses_a_single_wake_up():
    time = np.arange(0, 120 * NS, STEP)
    gain = settling_db(time, 10 * NS, time[-1] + 1, 10.0, 10 * NS)
    with pytest.raises(wake.WakeError, match="1 times"):
        wake.figures(waveforms(time, gain, enable(time, (10 * NS,), ())))


def test_refuses_enable_high_from_the_start():
    data = two_wakes()
    data["enable"][: int(2 * NS / STEP)] = VDD
    with pytest.raises(wake.WakeError):
        wake.figures(data)


def test_refuses_a_source_without_tone():
    data = two_wakes()
    data["source"] = np.zeros_like(data["time"])
    with pytest.raises(wake.WakeError, match="no tone"):
        wake.figures(data)


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

@pytest.fixture
def short_run():
    return two_wakes(rises=(5 * NS, 70 * NS), on=60 * NS, first_tau=4 * NS, second_tau=3 * NS)


def test_reads_signoff_dir(tmp_path, run_module, short_run):
    write(tmp_path / wake.FILE, short_run)
    result = run_module("brand.wake", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(wake.FIGURES)
    assert float(printed["wake_1db_ns"]) == pytest.approx(4 * math.log(20), abs=0.3)
    assert float(printed["wake_first_final_db"]) == pytest.approx(10.0, abs=3e-3)


def test_fails_without_signoff_dir(run_module):
    result = run_module("brand.wake", env={"SIGNOFF_DIR": ""})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_fails_on_missing_file(tmp_path, run_module):
    result = run_module("brand.wake", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not exist" in result.stderr


def test_refuses_other_columns(tmp_path, short_run, capsys):
    path = write(tmp_path / wake.FILE, short_run, columns=("time", "v(src)", "v(out)", "v(en)", "v(sup)"))
    assert wake.main([str(path)]) != 0
    assert "columns" in capsys.readouterr().err


def test_refuses_a_garbled_row(tmp_path, short_run, capsys):
    path = write(tmp_path / wake.FILE, short_run)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert wake.main([str(path)]) != 0
    assert "line 501" in capsys.readouterr().err


def test_refuses_a_file_cut_inside_a_row(tmp_path, short_run, capsys):
    path = write(tmp_path / wake.FILE, short_run)
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    assert wake.main([str(path)]) != 0
    assert capsys.readouterr().err.strip()


def test_refuses_an_empty_file(tmp_path, capsys):
    path = tmp_path / wake.FILE
    path.write_text("")
    assert wake.main([str(path)]) != 0
    assert "empty" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# 60 GHz variant
# ----------------------------------------------------------------------------

STEP60 = 1.7e-12


def waveforms60(time, gain_db, enable_level, phase=0.7):
    tone = wake.BRAND60.tone_hz
    source = SOURCE * np.sin(2 * math.pi * tone * time)
    output = SOURCE / 2 * 10 ** (gain_db / 20) * np.sin(2 * math.pi * tone * time + phase)
    return {"time": time, "source": source, "output": output, "enable": enable_level,
            "supply": np.full_like(time, VDD)}


def two_wakes60(first_tau=10 * NS, second_tau=10 * NS, final=8.0, rises=(10 * NS, 130 * NS), on=100 * NS):
    time = np.arange(0, rises[1] + on, STEP60)
    falls = (rises[0] + on,)
    gain = np.where(time < rises[1],
                    settling_db(time, rises[0] + 0.05 * NS, falls[0] + 0.2 * NS, final, first_tau),
                    settling_db(time, rises[1] + 0.05 * NS, time[-1] + 1, final, second_tau))
    return waveforms60(time, gain, enable(time, rises, falls))


def test_variant_windows_are_1_ns():
    assert wake.BRAND60.window == pytest.approx(1 * NS)
    assert wake.KBAND.window == pytest.approx(wake.WINDOW)


def test_variant_amplitude_at_60_ghz():
    time = np.arange(0, 3 * NS, STEP60)
    signal = 0.3 * np.cos(2 * math.pi * 60e9 * time + 1.1) + 0.2 * np.sin(2 * math.pi * 26e9 * time)
    assert wake.amplitude(time, signal, 1 * NS, 2 * NS, 60e9) == pytest.approx(0.3, rel=2e-3)


@pytest.mark.parametrize("gain_db", [8.0, -15.0])
def test_variant_window_gain(gain_db):
    time = np.arange(0, 5 * NS, STEP60)
    data = waveforms60(time, np.full_like(time, gain_db), np.zeros_like(time))
    centres, gains = wake.window_gains(data, 0.3 * NS, 4.4 * NS, wake.BRAND60)
    assert len(gains) == 4
    assert centres[0] == pytest.approx(0.8 * NS)
    assert gains == pytest.approx(gain_db, abs=2e-3)


def test_variant_wake_time_of_an_exponential_envelope():
    values = wake.figures(two_wakes60(first_tau=10 * NS, second_tau=5 * NS), wake.BRAND60)
    assert values["wake_first_1db_ns"] == pytest.approx(10 * math.log(20), abs=0.3)
    assert values["wake_second_1db_ns"] == pytest.approx(5 * math.log(20), abs=0.3)
    assert values["wake_1db_ns"] == pytest.approx(10 * math.log(20), abs=0.3)
    assert values["wake_first_final_db"] == pytest.approx(8.0, abs=3e-3)


def test_variant_refuses_a_gain_still_moving():
    with pytest.raises(wake.WakeError, match="moved by"):
        wake.figures(two_wakes60(second_tau=40 * NS), wake.BRAND60)


@pytest.mark.parametrize("arguments", [["--variant", "brand60"], ["--variant=brand60"]])
def test_variant_reads_signoff_dir(tmp_path, run_module, arguments):
    write(tmp_path / wake.FILE, two_wakes60(rises=(5 * NS, 70 * NS), on=60 * NS,
                                            first_tau=4 * NS, second_tau=3 * NS))
    result = run_module("brand.wake", *arguments, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(wake.FIGURES)
    assert float(printed["wake_1db_ns"]) == pytest.approx(4 * math.log(20), abs=0.3)
    assert float(printed["wake_second_final_db"]) == pytest.approx(8.0, abs=3e-3)


def test_refuses_an_unknown_variant(tmp_path, short_run, capsys):
    path = write(tmp_path / wake.FILE, short_run)
    assert wake.main(["--variant", "brand61", str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unknown variant" in captured.err
