# ----------------------------------------------------------------------------
# test_rf.py     known-answer tests of the tone and compression code
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rf import p1db
from rf.compression import SweepError, compression_point
from rf.fourier import WindowError, phasor, tone_power_dbm
from rf.waveform import WaveformError, read_wrdata

FREQ = 2.45e9
PERIOD = 1.0 / FREQ


def uneven_time(cycles, points_per_cycle=64, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, size=cycles * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (cycles * PERIOD / time[-1])


def write_wrdata(path, time, value, extra=False):
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            if extra:
                handle.write(f" {t:.12e}  {v:.12e}  {t:.12e}  {0.0:.12e}\n")
            else:
                handle.write(f" {t:.12e}  {v:.12e}\n")


# ---- phasor ------------------------------------------------------------------

@pytest.mark.parametrize("amplitude,phase", [(1.0, 0.0), (0.37, 1.1), (2.5, -2.0)])
def test_phasor_amplitude_and_phase(amplitude, phase):
    time = uneven_time(120)
    value = 0.3 + amplitude * np.cos(2 * np.pi * FREQ * time + phase)
    result = phasor(time, value, FREQ, cycles=100)
    assert abs(result) == pytest.approx(amplitude, rel=2e-3)
    assert np.angle(result) == pytest.approx(phase, abs=3e-3)


def test_phasor_sign_of_sine():
    time = uneven_time(60)
    result = phasor(time, np.sin(2 * np.pi * FREQ * time), FREQ, cycles=50)
    assert np.angle(result) == pytest.approx(-np.pi / 2, abs=3e-3)


def test_phasor_separates_harmonics():
    time = uneven_time(60, points_per_cycle=128)
    value = np.cos(2 * np.pi * FREQ * time) + 0.2 * np.cos(2 * np.pi * 3 * FREQ * time)
    assert abs(phasor(time, value, FREQ, 50)) == pytest.approx(1.0, rel=2e-3)
    assert abs(phasor(time, value, FREQ, 50, harmonic=3)) == pytest.approx(0.2, rel=1e-2)


def test_phasor_window_too_long():
    time = uneven_time(20)
    with pytest.raises(WindowError):
        phasor(time, np.cos(2 * np.pi * FREQ * time), FREQ, cycles=50)


def test_tone_power():
    # 1 V peak across 50 ohm is 10 mW
    assert tone_power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert tone_power_dbm(2.0, 50.0) == pytest.approx(10.0 + 20 * math.log10(2), abs=1e-9)


# ---- compression -------------------------------------------------------------

def cubic_fundamental(amplitude, a1, a3):
    return a1 * amplitude - 0.75 * a3 * amplitude ** 3


def test_cubic_analytic_point():
    # y = a1 x - a3 x^3 compresses 1 dB at A^2 = 0.145 a1/a3 (input peak)
    a1, a3 = 1.0, 0.02
    exact = 4.0 / 3.0 * a1 / a3 * (1 - 10 ** (-1 / 20))
    pin = np.arange(-20.0, 25.0, 0.25)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 20 * np.log10(cubic_fundamental(amplitude, a1, a3) / amplitude / a1)
    result = compression_point(pin, gain)
    expected = 10 * np.log10(exact / (2 * 50 * 1e-3))
    assert not result.lower_bound
    assert result.p1db_dbm == pytest.approx(expected, abs=0.02)
    assert result.gain_ss_db == pytest.approx(0.0, abs=1e-3)


def test_steps_out_of_order_and_interpolation():
    pin = [22.0, 10.0, 16.0, 19.0, 13.0]
    gain = [-1.5, 0.0, -0.2, -0.5, -0.1]
    result = compression_point(pin, gain)
    assert result.p1db_dbm == pytest.approx(19.0 + 3.0 * 0.5, abs=1e-9)
    assert result.worst_gain_db == -1.5


def test_lower_bound_when_no_crossing():
    result = compression_point([10, 13, 16, 31], [-0.5, -0.6, -0.9, -1.2])
    assert result.lower_bound
    assert result.p1db_dbm == 31.0
    assert result.gain_ss_db == -0.5


def test_worst_gain_in_both_orders():
    assert compression_point([10, 13], [-1.0, -3.0]).worst_gain_db == -3.0
    assert compression_point([10, 13], [-3.0, -1.0]).worst_gain_db == -3.0


def test_gain_expansion_first_then_compression():
    # reference is the lowest step, not the largest gain
    result = compression_point([10, 13, 16, 19], [0.0, 0.4, -0.5, -2.0])
    assert result.p1db_dbm == pytest.approx(16 + 3 * 0.5 / 1.5, abs=1e-9)


@pytest.mark.parametrize("pin,gain", [([10.0], [0.0]), ([10, 10], [0, -2]), ([10, 13], [0, float("nan")])])
def test_bad_sweeps(pin, gain):
    with pytest.raises(SweepError):
        compression_point(pin, gain)


# ---- waveform files and the command ------------------------------------------

def tanh_sweep(folder, levels, scale=0.35, drive=6.0, extra=False):
    # a throw that passes a share `scale` of the source voltage into 50 ohm and limits at `drive`
    time = uneven_time(200, points_per_cycle=48)
    for level in levels:
        source = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        value = drive * np.tanh(scale * source * np.sin(2 * np.pi * FREQ * time) / drive)
        write_wrdata(folder / f"p1db_{level:g}dBm.dat", time, value, extra=extra)


def tanh_gain_db(level, scale=0.35, drive=6.0):
    # fundamental of drive*tanh(x sin) on a fine even grid, as transducer gain
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]
    source = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
    fundamental = 2 * np.mean(drive * np.tanh(scale * source * np.sin(phase) / drive) * np.sin(phase))
    return 20 * math.log10(2 * fundamental / source)


def tanh_p1db(reference=10.0):
    # bisection on a 1 dB drop from the gain of the lowest step
    target = tanh_gain_db(reference) - 1.0
    low, high = reference, 45.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if tanh_gain_db(middle) > target else (low, middle)
    return low


def test_command_on_tanh_sweep(tmp_path, capsys):
    levels = [10, 13, 16, 19, 22, 25, 28, 31]
    tanh_sweep(tmp_path, levels, extra=True)
    assert p1db.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gain_ss_db"]) == pytest.approx(tanh_gain_db(10), abs=0.02)
    assert tanh_gain_db(10) == pytest.approx(20 * math.log10(0.7), abs=0.1)
    # linear interpolation on 3 dB steps costs a little; a factor of 2 in drive moves it 6 dB
    assert float(printed["p1db_dbm"]) == pytest.approx(tanh_p1db(), abs=0.3)
    assert printed["p1db_lower_bound"] == "0"


def test_command_reports_lower_bound(tmp_path, capsys):
    tanh_sweep(tmp_path, [10, 13, 16, 19, 22, 25, 28, 31], drive=60.0)
    assert p1db.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "p1db_dbm = 31.000" in out
    assert "p1db_lower_bound = 1" in out


def test_command_missing_step(tmp_path, capsys):
    tanh_sweep(tmp_path, [10, 13, 16, 19, 22, 25, 28])
    assert p1db.main(["--dir", str(tmp_path)]) == 1
    assert "7 step files" in capsys.readouterr().err


def test_command_truncated_file(tmp_path, capsys):
    tanh_sweep(tmp_path, [10, 13, 16, 19, 22, 25, 28, 31], extra=True)
    path = tmp_path / "p1db_19dBm.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:3])]) + "\n")
    assert p1db.main(["--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_command_short_file(tmp_path, capsys):
    tanh_sweep(tmp_path, [10, 13, 16, 19, 22, 25, 28, 31])
    path = tmp_path / "p1db_22dBm.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    assert p1db.main(["--dir", str(tmp_path)]) == 1
    assert "cycles asked" in capsys.readouterr().err


def test_garbled_file(tmp_path):
    path = tmp_path / "p1db_10dBm.dat"
    path.write_text("0.0 1.0\n1e-12 nan?\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "p1db_10dBm.dat")


def test_time_not_increasing(tmp_path):
    path = tmp_path / "wave.dat"
    write_wrdata(path, np.r_[np.arange(20.0), 3.0], np.zeros(21))
    with pytest.raises(WaveformError, match="increasing"):
        read_wrdata(path)
