# ----------------------------------------------------------------------------
# test_model.py      known-answer tests of the RX chain model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import chain, decks, detector, netlist, parameters, spice
from model.parameters import OMEGA, Device, ParameterError

GM = 0.06
CGS = 180e-15
LG = 8e-9
LS = 0.5e-9


def ideal_parameters(**changes):
    """An LNA with a lossless throw stand-in, no gate loads and no Cgd."""
    device = chain.device_matrix(Device(gm=GM, gds=0.0, cgs=CGS, cgd=0.0))
    cascode = chain.device_matrix(Device(gm=0.03, gds=1e-3, cgs=250e-15, cgd=40e-15))
    values = dict(
        temp_k=300.0,
        y_ant=0j,
        throw=np.array([[1 / 1e-3, -1 / 1e-3], [-1 / 1e-3, 1 / 1e-3]], dtype=complex),
        y_rxo=0j, y_gate=0j, y_drain=0j, y_rd=1 / 2000 + 0j, z_cout=-1j / (OMEGA * 0.5e-12),
        lg=LG, ls=LS, ld=6e-9,
        input_device=device, cascode=cascode, z_cascode_gate=1e-6 + 0j,
        drain_noise=4 * chain.BOLTZMANN * 300 * GM, gm2=0.2, gm3=0.15,
    )
    values.update(changes)
    return parameters.Parameters(**values)


# ============================================================================
# Input impedance and gain
# ============================================================================

def test_input_resistance_is_gm_ls_over_cgs():
    p = ideal_parameters()
    zin = chain.input_impedance(p)
    losses = chain.inductor(LG).real + chain.inductor(LS).real
    assert zin.real == pytest.approx(GM * LS / CGS + losses, rel=1e-6)
    assert GM * LS / CGS == pytest.approx(166.67, rel=1e-3)


def test_input_reactance_of_the_series_loop():
    p = ideal_parameters()
    zin = chain.input_impedance(p)
    expected = OMEGA * (LG + LS) - 1 / (OMEGA * CGS) - GM * chain.inductor(LS).real / (OMEGA * CGS)
    assert zin.imag == pytest.approx(expected, rel=1e-6)


def test_input_resistance_follows_gm_and_its_sign():
    doubled = ideal_parameters(input_device=chain.device_matrix(Device(gm=2 * GM, gds=0.0,
                                                                       cgs=CGS, cgd=0.0)))
    base = chain.input_impedance(ideal_parameters()).real
    losses = chain.inductor(LG).real + chain.inductor(LS).real
    assert chain.input_impedance(doubled).real - losses == pytest.approx(2 * (base - losses), rel=1e-6)
    negative = ideal_parameters(input_device=chain.device_matrix(Device(gm=-GM, gds=0.0,
                                                                        cgs=CGS, cgd=0.0)))
    assert chain.input_impedance(negative).real < 0


def test_series_throw_gives_open_voltage_and_source_impedance():
    resistance = 10.0
    throw = np.array([[1, -1], [-1, 1]], dtype=complex) / resistance
    p = ideal_parameters(throw=throw)
    voltage, impedance = chain.throw_source(p)
    assert voltage == pytest.approx(1.0)
    assert impedance == pytest.approx(chain.Z0 + resistance)


def test_antenna_shunt_halves_the_source():
    p = ideal_parameters(y_ant=1 / chain.Z0 + 0j)
    voltage, _ = chain.throw_source(p)
    assert abs(voltage) == pytest.approx(0.5, rel=1e-3)


def test_shares_add_up_to_the_gain():
    p = ideal_parameters()
    assert sum(chain.shares_db(p).values()) == pytest.approx(chain.gain_db(p), abs=1e-9)


def test_stronger_device_raises_the_gain():
    weak = ideal_parameters()
    strong = ideal_parameters(input_device=chain.device_matrix(Device(gm=2 * GM, gds=0.0,
                                                                      cgs=CGS, cgd=0.0)))
    assert chain.gain_db(strong) > chain.gain_db(weak)


# ============================================================================
# Noise figure
# ============================================================================

def test_noise_figure_rises_with_drain_noise():
    quiet = chain.noise_figure_db(ideal_parameters(drain_noise=0.0))
    noisy = chain.noise_figure_db(ideal_parameters())
    louder = chain.noise_figure_db(ideal_parameters(drain_noise=2 * 4 * chain.BOLTZMANN * 300 * GM))
    assert 0 < quiet < noisy < louder


def matched_pad():
    """T attenuator of 3.01 dB for 50 ohm."""
    series, shunt = 8.55, 141.9
    impedance = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    return np.linalg.inv(impedance)


def noiseless_amplifier(**changes):
    return ideal_parameters(drain_noise=0.0, y_rd=0j, **changes)


def test_noiseless_amplifier_behind_a_pad(monkeypatch):
    monkeypatch.setattr(chain, "Q_INDUCTOR", math.inf)
    assert chain.noise_figure_db(noiseless_amplifier(temp_k=chain.T0)) == pytest.approx(0.0, abs=0.01)
    padded = chain.noise_figure_db(noiseless_amplifier(temp_k=chain.T0, throw=matched_pad()))
    assert padded == pytest.approx(3.01, abs=0.02)


def test_pad_noise_follows_its_temperature(monkeypatch):
    monkeypatch.setattr(chain, "Q_INDUCTOR", math.inf)
    hot = chain.noise_figure_db(noiseless_amplifier(temp_k=2 * chain.T0, throw=matched_pad()))
    # F = 1 + (L - 1) T / T0 with L of 2
    assert hot == pytest.approx(10 * math.log10(3), abs=0.03)


def test_gate_path_adds_in_series():
    base = chain.input_impedance(ideal_parameters())
    fed = chain.input_impedance(ideal_parameters(r_gate=0.5))
    assert fed - base == pytest.approx(0.5, abs=1e-9)


def test_path_resistors_cost_gain_and_noise():
    base = ideal_parameters()
    drawn = ideal_parameters(r_gate=1.0, r_source=1.0, r_drain=1.0)
    assert chain.gain_db(drawn) < chain.gain_db(base)
    assert chain.noise_figure_db(drawn) > chain.noise_figure_db(base)


def test_short_drain_path_is_continuous():
    base = ideal_parameters()
    short = ideal_parameters(r_drain=1e-6)
    assert chain.gain_db(short) == pytest.approx(chain.gain_db(base), abs=1e-6)
    assert chain.noise_figure_db(short) == pytest.approx(chain.noise_figure_db(base), abs=1e-6)
    assert chain.iip3_dbm(short) == pytest.approx(chain.iip3_dbm(base), abs=1e-6)


# ============================================================================
# Third-order intercept
# ============================================================================

def test_pure_cubic_intercept():
    epsilon = chain.third_order(0.0, 0.3, 5.0, 5.0)
    assert epsilon == pytest.approx(0.3)
    assert chain.intercept_amplitude(0.06, epsilon, 1.0) == pytest.approx(math.sqrt(4 / 3 * 0.2))
    assert chain.intercept_amplitude(0.06, 2 * epsilon, 1.0) == pytest.approx(
        math.sqrt(4 / 3 * 0.1))


def test_second_order_feedback_subtracts():
    assert chain.third_order(0.2, 0.1, 1.0, 1.0) == pytest.approx(0.02)
    assert chain.third_order(0.2, 0.1, 0.0, 0.0) == pytest.approx(0.1)


def test_iip3_follows_gm3():
    base = chain.iip3_dbm(ideal_parameters(gm2=0.0, gm3=0.1))
    doubled = chain.iip3_dbm(ideal_parameters(gm2=0.0, gm3=0.2))
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert chain.iip3_dbm(ideal_parameters(gm2=0.0, gm3=-0.1)) == pytest.approx(base)


def test_taylor_of_a_cubic():
    step = 0.02
    volts = np.arange(-2, 3) * step
    currents = 0.06 * volts + 0.2 * volts**2 - 0.15 * volts**3
    gm2, gm3 = parameters.taylor(list(currents), step)
    assert gm2 == pytest.approx(0.2, rel=1e-6)
    assert gm3 == pytest.approx(-0.15, rel=1e-6)


def test_taylor_needs_five_points():
    with pytest.raises(ParameterError):
        parameters.taylor([1.0, 2.0, 3.0], 0.02)


# ============================================================================
# Parameters from figures
# ============================================================================

def figures_of(p):
    """The figures that the parts deck would print for Parameters p."""
    figures = {}

    def put(name, value):
        figures[f"{name}_re"] = complex(value).real
        figures[f"{name}_im"] = complex(value).imag

    put("y_ant", p.y_ant)
    for row in range(2):
        for column in range(2):
            put(f"y_throw_{row + 1}{column + 1}", p.throw[row, column])
    put("y_throw_33", p.y_rxo)
    put("y_gate", p.y_gate)
    put("y_drain", p.y_drain)
    put("y_rd", p.y_rd)
    put("y_cout", 1 / p.z_cout)
    put("z_cascode_gate", p.z_cascode_gate)
    for name, y in (("in", p.input_device), ("cas", p.cascode)):
        for row, row_name in enumerate("gds"):
            for column, column_name in enumerate("gds"):
                put(f"y_{name}_{row_name}{column_name}", y[row, column])
    volts = (np.arange(5) - 2) * 0.02
    for index, volt in enumerate(volts):
        figures[f"sweep_id_{index}"] = 6.5e-3 + GM * volt + p.gm2 * volt**2 + p.gm3 * volt**3
    figures["drain_noise"] = math.sqrt(p.drain_noise)
    return figures


INDUCTORS = {"lg": LG, "ls": LS, "ld": 6e-9}


def test_figures_round_trip():
    p = ideal_parameters()
    q = parameters.from_figures(figures_of(p), INDUCTORS, 26.85)
    assert chain.gain_db(q) == pytest.approx(chain.gain_db(p), abs=1e-9)
    assert q.gm3 == pytest.approx(p.gm3, rel=1e-6)
    assert parameters.hybrid_pi(q.input_device).cgs == pytest.approx(CGS)


def test_missing_figure_fails():
    figures = figures_of(ideal_parameters())
    del figures["y_gate_im"]
    with pytest.raises(ParameterError):
        parameters.from_figures(figures, INDUCTORS, 27.0)


def test_garbled_figure_fails():
    figures = figures_of(ideal_parameters())
    figures["y_in_dg_re"] = math.nan
    with pytest.raises(ParameterError):
        parameters.from_figures(figures, INDUCTORS, 27.0)


def test_missing_inductor_fails():
    with pytest.raises(ParameterError):
        parameters.from_figures(figures_of(ideal_parameters()), {"lg": LG, "ls": LS}, 27.0)


def test_printed_figures_are_parsed_and_required():
    text = "gain = 1.5\nnoise = 2e-3\nnote = text\n  gm = -0.06  \nsomething else\n"
    figures = spice.parse_figures(text)
    assert figures == {"gain": 1.5, "noise": 2e-3, "gm": -0.06}
    with pytest.raises(spice.SimulationError):
        spice.require(figures, ["gain", "note"], "deck")
    with pytest.raises(spice.SimulationError):
        spice.require({"gain": math.nan}, ["gain"], "deck")


# ============================================================================
# Netlist parts
# ============================================================================

CHAIN = """
.subckt demo a b vss
Xone a mid ind_q10 l=8n
+ m=1
R1 mid b 50
.ends demo
"""


def test_subckt_lines_and_values():
    ports, body = netlist.subckt(CHAIN, "demo")
    assert ports == ["a", "b", "vss"]
    parts = netlist.instances(body)
    assert parts["Xone"] == "Xone a mid ind_q10 l=8n m=1"
    assert netlist.parameter(parts["Xone"], "l") == pytest.approx(8e-9)
    assert netlist.renamed(parts["R1"], "Rcopy", ["p", "q"]) == "Rcopy p q 50"


EXTRACTED_CORE = """
X0 x g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X1 s g x vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X2 x g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X3 d vcas x vss sg13_hv_nmos ad=2p pd=4u as=2p ps=4u w=10u l=0.45u pre_layout=0
X4 x vcas d vss sg13_hv_nmos ad=2p pd=4u as=2p ps=4u w=10u l=0.45u pre_layout=0
X5 g lna_off vss vss sg13_hv_nmos ad=2p pd=4u as=2p ps=4u w=10u l=0.45u pre_layout=0
X6 vcas vss cap_cmim l=40u w=40u
C0 x vss 12f
C1 d x 18f
C2 s lna_off 3f
C3 g vss 59f
"""


def test_core_devices_found_by_terminals():
    body = netlist.logical_lines(EXTRACTED_CORE)
    inputs, cascodes, beside = decks.core_devices(body)
    assert [line.split()[0] for line in inputs] == ["X0", "X1", "X2", "C0", "C2"]
    assert [line.split()[0] for line in cascodes] == ["X3", "X4", "C1"]
    assert [line.split()[0] for line in beside] == ["X5", "X6", "C3"]
    # wiring on x and s goes with the devices, to their bulk where no port fits
    assert inputs[3] == "C0 dd bb 12f"
    assert inputs[4] == "C2 ss bb 3f"
    assert cascodes[2] == "C1 dd ss 18f"
    # every other finger keeps its swapped drain and source
    assert inputs[1].split()[1:5] == ["ss", "gg", "dd", "bb"]
    assert cascodes[0].split()[1:5] == ["dd", "gg", "ss", "bb"]
    assert decks.fingers(inputs) == 3


def test_schematic_core_counts_its_fingers():
    body = ["XM1 x g s vss sg13_lv_nmos w=240u l=0.13u ng=48 m=1",
            "XM2 d vcas x vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1"]
    inputs, cascodes, beside = decks.core_devices(body)
    assert (decks.fingers(inputs), decks.fingers(cascodes), beside) == (48, 20, [])


def test_core_without_cascode_fails():
    body = netlist.logical_lines(EXTRACTED_CORE.replace("d vcas x", "d vcas y").replace("x vcas d", "y vcas d"))
    with pytest.raises(netlist.NetlistError):
        decks.core_devices(body)


def test_missing_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt(CHAIN, "nothere")


# ============================================================================
# Detector transfer
# ============================================================================

def test_detector_fit_recovers_a_quadratic():
    amplitude = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    rise = -0.03 + 0.28 * amplitude + 0.05 * amplitude**2
    fit = detector.transfer(amplitude, rise)
    assert fit["offset"] == pytest.approx(-0.03)
    assert fit["gain"] == pytest.approx(0.28)
    assert fit["curvature"] == pytest.approx(0.05)
    assert fit["fit_error"] < 1e-12
    assert detector.output(fit, 0.5) == pytest.approx(-0.03 + 0.14 + 0.0125)


def test_detector_fit_refuses_bad_points():
    amplitude = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    with pytest.raises(detector.FitError):
        detector.transfer(amplitude, [0.1, 0.2, math.nan, 0.3, 0.4])
    with pytest.raises(detector.FitError):
        detector.transfer(amplitude[:3], [0.1, 0.2, 0.3])
    with pytest.raises(detector.FitError):
        detector.transfer(amplitude[::-1], [0.1, 0.2, 0.3, 0.4, 0.5])
