# ----------------------------------------------------------------------------
# test_frontend.py  path gains and rules of the mode walk
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from rf import frontend

FREQ = 2.45e9
EMF = 0.2
WINDOW = 12e-9
MODE_TIME = 80e-9


def nominal():
    table = {}
    for mode in range(8):
        for source in frontend.SOURCES:
            table[(mode, source)] = {port: -30.0 for port in frontend.PORTS if port != source}
    table[(1, "tx")]["ant"] = table[(1, "ant")]["tx"] = -1.2
    table[(2, "bt")]["ant"] = table[(2, "ant")]["bt"] = -1.4
    table[(3, "ant")]["rxo"] = 15.0
    table[(3, "tx")]["rxo"] = -12.0
    table[(3, "bt")]["rxo"] = -14.0
    table[(4, "ant")]["rxo"] = -7.0
    return table


def write_walk(path, table, skip=None, pin_level=None, gate_peak=0.1, big_mode=4):
    step = 1.0 / FREQ / 40
    time = np.arange(0.0, 8 * MODE_TIME, step)
    columns = {name: np.zeros_like(time) for name in frontend.COLUMNS}
    for mode in range(8):
        base = mode * MODE_TIME
        inside_mode = (time >= base) & (time < base + MODE_TIME)
        for bit, name in zip((4, 2, 1), ("m2", "m1", "m0")):
            columns[name][inside_mode] = 3.3 if mode & bit else 0.0
        for index, source in enumerate(frontend.SOURCES):
            if skip == (mode, source):
                continue
            start = base + 10e-9 + index * (WINDOW + 2e-9)
            gate = np.clip(np.minimum((time - start) / 0.5e-9, (start + WINDOW - time) / 0.5e-9), 0, 1)
            tone = EMF * np.sin(2 * np.pi * FREQ * time + 0.3 * index) * gate
            columns["g_" + source] += gate
            columns["e_" + source] += tone
            columns[source] += 0.5 * tone
            for port, gain in table[(mode, source)].items():
                columns[port] += 0.5 * EMF * 10 ** (gain / 20) * np.sin(2 * np.pi * FREQ * time + 0.3 * index + 1.0) * gate
    start = big_mode * MODE_TIME + 10e-9 + 3 * (WINDOW + 2e-9)
    big = np.clip(np.minimum((time - start) / 0.5e-9, (start + WINDOW - time) / 0.5e-9), 0, 1)
    columns["g_big"] = big
    columns["lna_gate"] = gate_peak * np.sin(2 * np.pi * FREQ * time) * big
    if pin_level is not None:
        columns["m1"][(time > 3 * MODE_TIME) & (time < 4 * MODE_TIME)] = pin_level
    table = np.column_stack([array for name in frontend.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, table, fmt="%.9e")


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def run(tmp_path, capsys, table, **options):
    path = tmp_path / "frontend.dat"
    write_walk(path, table, **options)
    status = frontend.main(["--file", str(path)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured


def test_nominal_walk(tmp_path, capsys):
    status, printed, _ = run(tmp_path, capsys, nominal())
    assert status == 0
    assert printed["errors"] == "0"
    assert float(printed["tx_gain_db"]) == pytest.approx(-1.2, abs=0.05)
    assert float(printed["rx_gain_db"]) == pytest.approx(15.0, abs=0.05)
    assert float(printed["bypass_gain_db"]) == pytest.approx(-7.0, abs=0.05)
    assert float(printed["rx_leak_margin_db"]) == pytest.approx(27.0, abs=0.05)
    assert float(printed["lna_gate_peak_v"]) == pytest.approx(0.1, abs=0.003)


def test_gate_peak_of_negative_swing(tmp_path, capsys):
    status, printed, _ = run(tmp_path, capsys, nominal(), gate_peak=-0.25)
    assert float(printed["lna_gate_peak_v"]) == pytest.approx(0.25, abs=0.005)


def test_strong_tone_outside_bypass_fails(tmp_path, capsys):
    status, _, captured = run(tmp_path, capsys, nominal(), big_mode=3)
    assert status == 1
    assert "not in RX bypass" in captured.err


@pytest.mark.parametrize("tx_leak,bt_leak", [(-3.0, -14.0), (-14.0, -3.0)])
def test_lna_leak_either_port(tmp_path, capsys, tx_leak, bt_leak):
    table = nominal()
    table[(3, "tx")]["rxo"], table[(3, "bt")]["rxo"] = tx_leak, bt_leak
    status, printed, _ = run(tmp_path, capsys, table)
    assert status == 0
    assert printed["errors"] == "1"
    assert float(printed["rx_leak_margin_db"]) == pytest.approx(18.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(-10.0, -25.0), (-25.0, -10.0)])
def test_worst_off_path_either_order(tmp_path, capsys, first, second):
    table = nominal()
    table[(0, "tx")]["bt"], table[(0, "bt")]["tx"] = first, second
    status, printed, _ = run(tmp_path, capsys, table)
    assert printed["errors"] == "1"
    assert float(printed["worst_off_path_db"]) == pytest.approx(-10.0, abs=0.05)


def test_illegal_code_not_standby(tmp_path, capsys):
    table = nominal()
    table[(6, "tx")]["ant"] = -1.0
    status, printed, captured = run(tmp_path, capsys, table)
    assert printed["errors"] == "1"
    assert "illegal_110" in captured.out and "ERROR" in captured.out


def test_weak_on_path(tmp_path, capsys):
    table = nominal()
    table[(1, "tx")]["ant"] = -2.4
    status, printed, _ = run(tmp_path, capsys, table)
    assert printed["errors"] == "1"


def test_bypass_window_both_sides(tmp_path, capsys):
    for gain in (-13.0, 1.0):
        table = nominal()
        table[(4, "ant")]["rxo"] = gain
        assert run(tmp_path, capsys, table)[1]["errors"] == "1"


def test_missing_window_fails(tmp_path, capsys):
    status, _, captured = run(tmp_path, capsys, nominal(), skip=(5, "bt"))
    assert status == 1
    assert "no tone window for bt in 101" in captured.err


def test_mid_rail_pin_fails(tmp_path, capsys):
    status, _, captured = run(tmp_path, capsys, nominal(), pin_level=1.6)
    assert status == 1
    assert "mid-rail" in captured.err


def test_missing_file(tmp_path, capsys):
    assert frontend.main(["--file", str(tmp_path / "frontend.dat")]) == 1
