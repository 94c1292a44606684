# ----------------------------------------------------------------------------
# test_switching.py  settling time of the mode-change walk
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rf import switching

FREQ = 2.45e9
EMF = 0.02
HOLD = 2.6e-6
FIRST_EDGE = 100e-9
PERIOD = 200e-9
WINDOW = 6e-9
# BT, TX, RX bypass, BT, RX high gain
CODES = (2, 1, 4, 2, 3)
SETTLED = {1: -1.8, 2: -1.9, 3: 15.0, 4: -9.0}


def exponential(start_db, tau):
    return lambda delay: start_db * math.exp(-delay / tau)


def write_walk(path, errors, flat_pin=None):
    """Synthetic switching.dat: errors[code](delay) is the gain less its settled value."""
    edges = [FIRST_EDGE + number * HOLD for number in range(len(CODES) - 1)]
    stop = edges[-1] + HOLD
    bursts = []
    for number, edge in enumerate(edges):
        code = CODES[number + 1]
        for delay in np.arange(PERIOD, 2.5e-6, PERIOD):
            if delay < 1.7e-6 or delay > 2.3e-6:
                bursts.append((edge + delay, code, delay))

    coarse = np.arange(0.0, stop, 5e-9)
    fine = [np.arange(start - 1e-9, start + WINDOW + 2e-9, 1.0 / FREQ / 32) for start, _, _ in bursts]
    time = np.unique(np.concatenate([coarse] + fine))

    columns = {name: np.zeros_like(time) for name in switching.COLUMNS}
    for number, code in enumerate(CODES):
        begin = edges[number - 1] if number else 0.0
        inside = time >= begin
        for bit, name in zip((4, 2, 1), switching.PINS):
            if name != flat_pin:
                columns[name][inside] = 3.3 if code & bit else 0.0

    for start, code, delay in bursts:
        name, source, port = switching.PATHS[code]
        gate = np.clip(np.minimum((time - start) / 0.5e-9, (start + WINDOW - time) / 0.5e-9), 0, 1)
        tone = EMF * gate * np.sin(2 * np.pi * FREQ * time)
        gain = SETTLED[code] + errors[code](delay)
        columns["g_" + source] += gate
        columns["e_" + source] += tone
        columns[port] += 0.5 * 10 ** (gain / 20) * tone

    table = np.column_stack([array for name in switching.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, table, fmt="%.12e")


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_exponential_settling_known_answer():
    tau = 0.3e-6
    delays = np.arange(1, 13) * PERIOD
    gains = -1.8 - 1.0 * np.exp(-delays / tau)
    delay, bound = switching.settling_time(delays, gains)
    assert not bound
    assert delay == pytest.approx(tau * math.log(10.0), rel=0.01)


def test_error_sign_does_not_matter():
    delays = np.arange(1, 13) * PERIOD
    falling = -1.8 - 0.8 * np.exp(-delays / 0.25e-6)
    rising = -1.8 + 0.8 * np.exp(-delays / 0.25e-6)
    assert switching.settling_time(delays, falling)[0] == pytest.approx(switching.settling_time(delays, rising)[0])


def test_late_excursion_counts():
    delays = np.arange(1, 13) * PERIOD
    gains = np.full(len(delays), -1.8)
    gains[6] = -1.95
    delay, bound = switching.settling_time(delays, gains)
    assert not bound and delay > delays[6]


def test_settled_from_the_first_sample_is_a_bound():
    delays = np.arange(1, 13) * PERIOD
    delay, bound = switching.settling_time(delays, np.full(len(delays), -1.8))
    assert bound and delay == pytest.approx(delays[0])


def test_never_settled_reports_the_last_delay():
    delays = np.arange(1, 13) * PERIOD
    gains = -1.8 - 0.5 * (delays < delays[-1])
    assert switching.settling_time(delays, gains)[0] == pytest.approx(delays[-1])


@pytest.mark.parametrize("slow", [1, 4])
def test_walk_picks_the_slowest_path_in_either_order(tmp_path, slow):
    errors = {code: exponential(0.5, 0.15e-6) for code in SETTLED}
    errors[slow] = exponential(-1.2, 0.35e-6)
    path = tmp_path / "switching.dat"
    write_walk(path, errors)
    results = {name: delay for name, delay, *_ in switching.steps(*read(path), FREQ, 3e-9)}
    slow_name = switching.PATHS[slow][0]
    assert results[slow_name] == pytest.approx(0.35e-6 * math.log(12.0), rel=0.03)
    fast = [delay for name, delay in results.items() if name != slow_name]
    assert max(fast) == pytest.approx(0.15e-6 * math.log(5.0), rel=0.03)


def test_main_prints_the_worst(tmp_path, capsys):
    errors = {code: exponential(0.5, 0.15e-6) for code in SETTLED}
    errors[2] = exponential(1.0, 0.4e-6)
    path = tmp_path / "switching.dat"
    write_walk(path, errors)
    assert switching.main(["--file", str(path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["switching_time_us"] == pytest.approx(0.4 * math.log(10.0), rel=0.03)
    assert values["bt_switching_us"] == values["switching_time_us"]
    assert values["tx_settled_db"] == pytest.approx(SETTLED[1], abs=0.01)


def read(path):
    time, vectors = switching.read_vectors(path, len(switching.COLUMNS))
    return time, dict(zip(switching.COLUMNS, vectors))


def test_missing_file_fails(tmp_path):
    assert switching.main(["--file", str(tmp_path / "absent.dat")]) == 1


def test_truncated_file_fails(tmp_path):
    errors = {code: exponential(0.5, 0.15e-6) for code in SETTLED}
    path = tmp_path / "switching.dat"
    write_walk(path, errors)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:7])
    path.write_text("\n".join(lines) + "\n")
    assert switching.main(["--file", str(path)]) == 1


def test_stuck_pin_fails(tmp_path):
    errors = {code: exponential(0.5, 0.15e-6) for code in SETTLED}
    path = tmp_path / "switching.dat"
    write_walk(path, errors, flat_pin="m2")
    assert switching.main(["--file", str(path)]) == 1
