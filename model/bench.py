# ----------------------------------------------------------------------------
# bench.py           command testbench of the RX model
# ----------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

from . import chain, decks, detector, parameters, spice
from .netlist import NetlistError

SELFTEST_PIN_AMPLITUDE = 1.0    # 10 dBm from 50 ohm into a 50 ohm pin


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise parameters.ParameterError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(root, env):
    folder = Path(env["SIGNOFF_DIR"])
    start = child_seconds()

    # whole circuit first: its operating point biases every part
    chain_deck = folder / "model_chain.sp"
    chain_deck.write_text(decks.chain_deck(root, env, folder))
    bias = spice.run(chain_deck, decks.chain_names())

    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    library, inductors, input_fingers, cascode_fingers = decks.split_chain(root, cells)
    (folder / "parts_lib.spice").write_text(library)
    parts_deck = folder / "model_parts.sp"
    parts_deck.write_text(decks.parts_deck(root, env, bias, library))
    figures = spice.run(parts_deck, decks.parts_names())
    figures.update(input_fingers=input_fingers, cascode_fingers=cascode_fingers)

    antenna_deck = folder / "model_antenna.sp"
    antenna_deck.write_text(decks.antenna_deck(root, env))
    figures.update(spice.run(antenna_deck, decks.antenna_names()))

    detector_deck = folder / "model_detector.sp"
    detector_deck.write_text(decks.detector_deck(root, env))
    figures.update(spice.run(detector_deck, decks.detector_names()))

    (folder / "model_cpu.txt").write_text(f"ngspice CPU seconds: {child_seconds() - start:.1f}\n")
    return bias, figures, inductors


def report(bias, figures, inductors, temp_c):
    p = parameters.from_figures(figures, inductors, temp_c)
    lines = []

    def show(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}f}")

    # ---- chain ----
    gain = chain.gain_db(p)
    show("gain_db", gain)
    show("transistor_gain_db", bias["transistor_gain_db"])
    show("gain_err_db", abs(gain - bias["transistor_gain_db"]))
    show("nf_db", chain.noise_figure_db(p))
    show("iip3_dbm", chain.iip3_dbm(p))
    for block, share in chain.shares_db(p).items():
        show(f"share_{block}_db", share)

    # ---- parameters ----
    zin = chain.input_impedance(p)
    show("zin_re_ohm", zin.real, 2)
    show("zin_im_ohm", zin.imag, 2)
    show("path_gate_ohm", p.r_gate)
    show("path_source_ohm", p.r_source)
    show("path_drain_ohm", p.r_drain)
    for name, y in (("input", p.input_device), ("cascode", p.cascode)):
        device = parameters.hybrid_pi(y)
        show(f"{name}_gm_ms", device.gm * 1e3, 3)
        show(f"{name}_gds_ms", device.gds * 1e3, 3)
        show(f"{name}_cgs_ff", device.cgs * 1e15, 1)
        show(f"{name}_cgd_ff", device.cgd * 1e15, 1)
    show("input_fingers", figures["input_fingers"], 0)
    show("cascode_fingers", figures["cascode_fingers"], 0)
    show("input_id_ma", figures["id_input"] * 1e3, 3)
    show("input_gamma", p.drain_noise / (4 * chain.BOLTZMANN * p.temp_k * chain.transconductance(p)), 3)
    show("input_gm2_a_per_v2", p.gm2, 4)
    show("input_gm3_a_per_v3", p.gm3, 4)

    # ---- detectors ----
    for side in ("a", "b"):
        amplitude, rise = parameters.detector_points(figures, side)
        fit = detector.transfer(amplitude, rise)
        show(f"det_{side}_offset_mv", fit["offset"] * 1e3, 2)
        show(f"det_{side}_gain_v_per_v", fit["gain"], 4)
        show(f"det_{side}_curvature_per_v", fit["curvature"], 4)
        show(f"det_{side}_fit_error_mv", fit["fit_error"] * 1e3, 3)
        show(f"det_{side}_at_10dbm_mv", detector.output(fit, SELFTEST_PIN_AMPLITUDE) * 1e3, 2)
    return lines


def main():
    root = str(Path(__file__).resolve().parent.parent)
    try:
        env = environment()
        bias, figures, inductors = simulate(root, env)
        lines = report(bias, figures, inductors, float(env["SIGNOFF_TEMP"]))
    except (spice.SimulationError, parameters.ParameterError, NetlistError,
            detector.FitError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
