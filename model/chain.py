# ----------------------------------------------------------------------------
# chain.py           RX gain, noise figure and IIP3 at 2.45 GHz
# ----------------------------------------------------------------------------

import math

import numpy as np

from .parameters import OMEGA

Z0 = 50.0
Q_INDUCTOR = 10.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# amplifier nodes: the core's pins, its inner node and the load behind the
# drawn drain path
GATE, SOURCE, MID, DRAIN, CASCODE_GATE, LOAD = range(6)
NODES = 6


def inductor(inductance, omega=OMEGA):
    """Lumped inductor with Q of 10 at 2.45 GHz, its loss fixed as in ind_q10."""
    return OMEGA * inductance / Q_INDUCTOR + 1j * omega * inductance


def device_matrix(device, omega=OMEGA):
    """Y of a hybrid-pi device between gate, drain and source, bulk at AC ground."""
    jw = 1j * omega
    d = device
    return np.array([
        [jw * (d.cgs + d.cgd), -jw * d.cgd,                 -jw * d.cgs],
        [d.gm - jw * d.cgd,    d.gds + jw * (d.cgd + d.cdb), -(d.gm + d.gmb + d.gds)],
        [-(d.gm + jw * d.cgs), -d.gds,                       d.gm + d.gmb + d.gds + jw * (d.cgs + d.csb)],
    ])


def transconductance(p):
    return p.input_device[1, 0].real


# ============================================================================
# Antenna node and RX throw
# ============================================================================

def throw_source(p):
    """Thevenin source at the throw's LNA side, per volt of emf at ANT."""
    y_source = 1 / Z0 + p.y_ant
    (y11, y12), (y21, y22) = p.throw
    y_out = y22 - y12 * y21 / (y11 + y_source)
    i_short = -y21 * (1 / Z0) / (y11 + y_source)
    return i_short / y_out, 1 / y_out


# ============================================================================
# Output network
# ============================================================================

def output_branch(p):
    """Admittance of Cout into RXO, and RXO volts per drain volt."""
    z_rxo = 1 / (1 / Z0 + p.y_rxo)
    return 1 / (p.z_cout + z_rxo), z_rxo / (p.z_cout + z_rxo)


def drain_load(p):
    """Ld, Rd with the drain wiring, and the output branch, behind the drawn drain path."""
    y_branch, _ = output_branch(p)
    return 1 / inductor(p.ld) + p.y_rd + y_branch


# ============================================================================
# Amplifier: gate, source, cascode source and drain nodes
# ============================================================================

def gate_feed(p, z_series):
    return z_series + inductor(p.lg) + p.r_gate


def source_branch(p, omega=OMEGA):
    return inductor(p.ls, omega) + p.r_source


def amplifier_matrix(p, z_series):
    """Nodal admittance of the LNA fed through z_series ahead of Lg."""
    y = np.zeros((NODES, NODES), dtype=complex)

    # gate feed, gate loads, source inductor, drain path and load
    y[GATE, GATE] += 1 / gate_feed(p, z_series) + p.y_gate
    y[SOURCE, SOURCE] += 1 / source_branch(p)
    y[DRAIN, DRAIN] += p.y_drain
    y[CASCODE_GATE, CASCODE_GATE] += 1 / p.z_cascode_gate
    if p.r_drain > 0:
        y[LOAD, LOAD] += drain_load(p)
        y[np.ix_([DRAIN, LOAD], [DRAIN, LOAD])] += np.array([[1, -1], [-1, 1]]) / p.r_drain
    else:
        # no drawn drain path: the load sits on the drain, and LOAD follows it
        y[DRAIN, DRAIN] += drain_load(p)
        y[LOAD, LOAD] = 1.0
        y[LOAD, DRAIN] = -1.0

    # input device, drain at MID
    nodes = [GATE, MID, SOURCE]
    y[np.ix_(nodes, nodes)] += p.input_device

    # cascode, source at MID
    nodes = [CASCODE_GATE, DRAIN, MID]
    y[np.ix_(nodes, nodes)] += p.cascode
    return y


def solve(p, z_series, v_series=0.0, currents=None):
    """Node voltages for a series source ahead of Lg and currents into nodes."""
    drive = np.zeros(NODES, dtype=complex)
    drive[GATE] = v_series / gate_feed(p, z_series)
    if currents:
        for node, current in currents.items():
            if node == LOAD and p.r_drain <= 0:
                node = DRAIN
            drive[node] += current
    return np.linalg.solve(amplifier_matrix(p, z_series), drive)


def input_impedance(p):
    """Impedance into Lg, the gate loads included."""
    volts = solve(p, z_series=1e12, currents={GATE: 1.0})
    return inductor(p.lg) + p.r_gate + volts[GATE]


# ============================================================================
# Figures
# ============================================================================

def stages(p):
    """Signal through each block per volt of emf at ANT."""
    v_source, z_source = throw_source(p)
    volts = solve(p, z_source, v_series=v_source)
    v_gs = volts[GATE] - volts[SOURCE]
    i_input = transconductance(p) * v_gs
    y_branch, divider = output_branch(p)
    v_rxo = volts[LOAD] * divider
    i_out = volts[DRAIN] * p.y_drain + volts[LOAD] * drain_load(p)
    return {"v_source": v_source, "z_source": z_source, "v_gs": v_gs, "i_input": i_input,
            "i_out": i_out, "v_rxo": v_rxo}


def gain_db(p):
    """S21 from ANT to RXO, both in 50 ohm."""
    return 20 * math.log10(abs(2 * stages(p)["v_rxo"]))


def shares_db(p):
    """Each block's part of the gain; they add up to gain_db."""
    s = stages(p)
    return {
        "throw": 20 * math.log10(abs(2 * s["v_source"])),
        "input_network": 20 * math.log10(abs(s["v_gs"] / s["v_source"])),
        "input_device": 20 * math.log10(transconductance(p) * Z0),
        "cascode": 20 * math.log10(abs(s["i_out"] / s["i_input"])),
        "output_network": 20 * math.log10(abs(s["v_rxo"] / (s["i_out"] * Z0))),
    }


def noise_figure_db(p):
    """Noise figure at ANT with the source at 290 K and the circuit at its temperature."""
    k_t = 4 * BOLTZMANN * p.temp_k
    v_source, z_source = throw_source(p)
    _, divider = output_branch(p)

    def rxo(**drive):
        return solve(p, z_source, **drive)[LOAD] * divider

    # output noise power density of each source, V^2/Hz at RXO
    signal = abs(rxo(v_series=v_source)) ** 2
    source = signal * 4 * BOLTZMANN * T0 * Z0
    throw_loss = k_t * (z_source.real - Z0 * abs(v_source) ** 2)
    added = abs(rxo(v_series=1.0)) ** 2 * (throw_loss + k_t * (inductor(p.lg).real + p.r_gate))
    added += abs(rxo(currents={GATE: 1.0})) ** 2 * k_t * p.y_gate.real
    added += abs(rxo(currents={SOURCE: 1 / source_branch(p)})) ** 2 * k_t * source_branch(p).real
    added += abs(rxo(currents={MID: -1.0, SOURCE: 1.0})) ** 2 * p.drain_noise
    added += abs(rxo(currents={DRAIN: 1.0})) ** 2 * k_t * p.y_drain.real
    if p.r_drain > 0:
        added += abs(rxo(currents={DRAIN: -1 / p.r_drain, LOAD: 1 / p.r_drain})) ** 2 * k_t * p.r_drain
    load_conductance = (1 / inductor(p.ld)).real + p.y_rd.real
    added += abs(rxo(currents={LOAD: 1.0})) ** 2 * k_t * load_conductance
    return 10 * math.log10(1 + added / source)


def feedback_impedance(p, omega):
    """Drain current to gate-source voltage through the source branch alone."""
    z_source = source_branch(p, omega)
    return z_source / (1 + transconductance(p) * z_source)


def third_order(gm2, gm3, feedback_low, feedback_double):
    """Third-order coefficient with the second-order products fed back to the gate."""
    return gm3 - (2 / 3) * gm2**2 * (2 * feedback_low + feedback_double)


def intercept_amplitude(gm1, epsilon, loop):
    """Gate-source amplitude at IIP3; loop is the feedback's suppression of in-loop products."""
    if epsilon == 0:
        return math.inf
    return math.sqrt(4 / 3 * gm1 * abs(loop) / abs(epsilon))


def iip3_dbm(p):
    """Input IP3 at ANT as available power, from gm1 to gm3 and the degeneration."""
    gm1 = transconductance(p)
    epsilon = third_order(p.gm2, p.gm3, feedback_impedance(p, 0.0),
                          feedback_impedance(p, 2 * OMEGA))

    v_source, z_source = throw_source(p)
    volts = solve(p, z_source, v_series=v_source)
    gate_gain = abs(volts[GATE] - volts[SOURCE])
    through_channel = solve(p, z_source, currents={MID: -1.0, SOURCE: 1.0})[LOAD]
    loop = volts[LOAD] / (gm1 * (volts[GATE] - volts[SOURCE]) * through_channel)

    emf = intercept_amplitude(gm1, epsilon, loop) / gate_gain
    return 10 * math.log10(emf**2 / (8 * Z0) / 1e-3)
