# ----------------------------------------------------------------------------
# parameters.py      model parameters from the simulated figures
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np

from .decks import FREQ, DEVICE_STEP, DETECTOR_EMF

OMEGA = 2 * math.pi * FREQ


class ParameterError(ValueError):
    pass


@dataclass
class Device:
    """Hybrid-pi of a device, bulk at AC ground."""
    gm: float
    gds: float
    cgs: float
    cgd: float
    gmb: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0


@dataclass
class Parameters:
    temp_k: float
    y_ant: complex
    throw: np.ndarray           # Y of the RX throw, ANT port first
    y_rxo: complex              # bypass and wiring at RXO
    y_gate: complex             # clamp, gate feed and wiring at the gate
    y_drain: complex            # detuning branch and wiring at the drain
    y_rd: complex
    z_cout: complex
    lg: float
    ls: float
    ld: float
    input_device: np.ndarray    # Y between gate, drain and source
    cascode: np.ndarray
    z_cascode_gate: complex     # gate capacitor and bias at the cascode gate
    drain_noise: float          # A^2/Hz of the input device
    gm2: float                  # Taylor coefficients of the drain current
    gm3: float
    r_gate: float = 0.0         # drawn gate feed, sources and drain of the core
    r_source: float = 0.0
    r_drain: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            check(field.name, getattr(self, field.name))


def check(name, value):
    values = np.atleast_1d(np.asarray(value, dtype=complex))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ParameterError(f"parameter {name} is missing or not finite")


def phasor(figures, name):
    try:
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])
    except KeyError as missing:
        raise ParameterError(f"no figure {missing.args[0]}") from None


def device_matrix(figures, device):
    """Y of a device between gate, drain and source, one column a driven terminal."""
    terminals = "gds"
    return np.array([[phasor(figures, f"y_{device}_{row}{column}") for column in terminals]
                     for row in terminals])


def hybrid_pi(y):
    """gm, gds, Cgs and Cgd read from a device's Y."""
    return Device(gm=y[1, 0].real, gds=y[1, 1].real,
                  cgs=-y[0, 2].imag / OMEGA, cgd=-y[0, 1].imag / OMEGA)


def taylor(currents, step):
    """gm2 and gm3 of i = gm1 v + gm2 v^2 + gm3 v^3 from five points about the bias."""
    if len(currents) != 5:
        raise ParameterError(f"drain current sweep has {len(currents)} points, not 5")
    i_m2, i_m1, i_0, i_p1, i_p2 = currents
    second = (i_p1 - 2 * i_0 + i_m1) / step**2
    third = (i_p2 - 2 * i_p1 + 2 * i_m1 - i_m2) / (2 * step**3)
    return second / 2, third / 6


def from_figures(figures, inductors, temp_c):
    throw = np.array([[phasor(figures, "y_throw_11"), phasor(figures, "y_throw_12")],
                      [phasor(figures, "y_throw_21"), phasor(figures, "y_throw_22")]])
    sweep = [figures.get(f"sweep_id_{index}", math.nan) for index in range(5)]
    gm2, gm3 = taylor(sweep, DEVICE_STEP)
    try:
        lg, ls, ld = inductors["lg"], inductors["ls"], inductors["ld"]
        drain_noise = figures["drain_noise"] ** 2
    except KeyError as missing:
        raise ParameterError(f"no parameter {missing.args[0]}") from None

    return Parameters(
        temp_k=temp_c + 273.15,
        y_ant=phasor(figures, "y_ant"),
        throw=throw,
        y_rxo=phasor(figures, "y_throw_33"),
        y_gate=phasor(figures, "y_gate"),
        y_drain=phasor(figures, "y_drain"),
        y_rd=phasor(figures, "y_rd"),
        z_cout=1 / phasor(figures, "y_cout"),
        lg=lg, ls=ls, ld=ld,
        input_device=device_matrix(figures, "in"),
        cascode=device_matrix(figures, "cas"),
        z_cascode_gate=phasor(figures, "z_cascode_gate"),
        drain_noise=drain_noise,
        gm2=gm2, gm3=gm3,
        r_gate=inductors.get("r_gate", 0.0),
        r_source=inductors.get("r_source", 0.0),
        r_drain=inductors.get("r_drain", 0.0),
    )


def detector_points(figures, side):
    """Pin amplitudes and detector rises of one detector, side a or b."""
    amplitude = np.array(DETECTOR_EMF) / 2
    try:
        rise = np.array([figures[f"det_{side}_{index}"] for index in range(len(DETECTOR_EMF))])
    except KeyError as missing:
        raise ParameterError(f"no figure {missing.args[0]}") from None
    check(f"detector {side}", rise)
    return amplitude, rise
