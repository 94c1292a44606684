# ----------------------------------------------------------------------------
# decks.py           ngspice decks of the model's parameters
# ----------------------------------------------------------------------------

from pathlib import Path

from . import netlist

FREQ = 2.45e9
DETECTOR_EMF = (0.4, 0.8, 1.2, 1.6, 2.0)
DEVICE_STEP = 0.02

# parts of rx_chain as the model splits it
THROW_PARTS = ("Xthrow", "Xwell1", "Xwell2", "Xwell3", "Xwell4", "Xwell5", "Xwell6",
               "Xbypass", "Crx", "Crxo")
INDUCTORS = {"Xgate": "lg", "Xsource": "ls", "Xload": "ld"}
BESIDE_PARTS = ("Xcore",)
RD = ("XRd", "Cdrain")
COUT = "XCout"
# drawn series resistance of the core's gate feed, sources and drain
PATH_RESISTORS = {"Rcore_gate": "r_gate", "Rcore_source": "r_source", "Rcore_drain": "r_drain"}
PATH_PARAMETERS = "spice/lna_core_path.spice"

# chain nodes that set the devices' operating point
BIAS_NODES = {
    "v_ant":    "ant",
    "v_rxn":    "xdut.xrx.rxn",
    "v_gate":   "xdut.xrx.gate",
    "v_source": "xdut.xrx.core_source",
    "v_mid":    "xdut.xrx.xcore.x",
    "v_drain":  "xdut.xrx.core_drain",
    "v_rxo":    "rxo",
    "v_cas":    "xdut.vcas",
}


def header(title, root, environment):
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {root}/spice/ind_q10.spice",
        "",
    ])


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def echo_complex(name, expression):
    return [*echo(f"{name}_re", f"real({expression})"), *echo(f"{name}_im", f"imag({expression})")]


# ============================================================================
# Whole circuit on transistors
# ============================================================================

WHOLE_CIRCUIT = """
* ---- supplies ----
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- mode pins at RX high gain (011) ----
Vm2  m2_source 0 0
Vm1  m1_source 0 {vdd}
Vm0  m0_source 0 {vdd}
Rm2  m2_source m2 100
Rm1  m1_source m1 100
Rm0  m0_source m0 100

* ---- self-test pins idle ----
Vtest  test_source  0 0
Vclock clock_source 0 0
Vreset reset_source 0 {vddd}
Rtest  test_source  test  100
Rclock clock_source clk   100
Rreset reset_source rst_n 100
Rsdo   sdo 0 1meg

* ---- whole circuit, idle throws terminated ----
Xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50
Rtx  tx 0 50
Rbt  bt 0 50

* ---- ports ----
Vport1 ant 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rxo 0 dc 0 ac 1 portnum 2 z0 50
"""


def chain_deck(root, environment, folder):
    """Transistor gain ANT to RXO and the operating point of the RX chain."""
    # the cosimulated sequencer is linked into the run folder, because
    # ngspice lowers the case of a path given to d_cosim
    sequencer = Path(folder) / "seq.vvp"
    if sequencer.is_symlink() or sequencer.exists():
        sequencer.unlink()
    sequencer.symlink_to(Path(root) / "build/cosim/seq.vvp")
    seq_text = (Path(root) / "spice/seq.spice").read_text()
    seq_text = seq_text.replace("$ROOT/build/cosim/seq.vvp", "./seq.vvp")
    (Path(folder) / "seq_local.spice").write_text(seq_text)

    # The cosimulated sequencer warns at the second analysis, and the warning
    # can land inside output still buffered, so every figure is printed
    # after the last analysis.
    control = ["op"]
    for name, node in BIAS_NODES.items():
        control += [f"let {name} = v({node})", f'set {name} = "$&{name}"']
    control += ["sp lin 1 2.45e9 2.45e9"]
    control += echo("transistor_gain_db", "db(s_2_1)")
    control += [f'echo "{name} = ${name}"' for name in BIAS_NODES]

    return "\n".join([
        header("model_chain: RX gain ANT to RXO on transistors, high-gain mode", root, environment),
        f".include {root}/spice/sw_throw_path.spice",
        f".include {root}/spice/sp3t.spice",
        f".include {root}/spice/rx_chain.spice",
        f".include {root}/spice/selftest.spice",
        ".include seq_local.spice",
        f".include {root}/spice/nitid_throw.spice",
        WHOLE_CIRCUIT,
        ".control", *control, ".endc", ".end", "",
    ])


def chain_names():
    return [*BIAS_NODES, "transistor_gain_db"]


# ============================================================================
# Parts of the RX chain at the chain's operating point
# ============================================================================

def split_chain(root, cells_text):
    """Subcircuits of the parts that the model simulates, and the inductors."""
    chain_text = (Path(root) / "spice/rx_chain.spice").read_text()
    _, chain_body = netlist.subckt(chain_text, "rx_chain")
    parts = netlist.instances(chain_body)

    claimed = set(THROW_PARTS) | set(INDUCTORS) | set(BESIDE_PARTS) | set(RD) | {COUT} | set(PATH_RESISTORS)
    unclaimed = sorted(set(parts) - claimed)
    absent = sorted(claimed - set(parts))
    if unclaimed or absent:
        raise netlist.NetlistError(f"rx_chain parts not in the model: {unclaimed}, "
                                   f"model parts not in rx_chain: {absent}")

    inductors = {}
    for instance, key in INDUCTORS.items():
        if parts[instance].split()[3] != "ind_q10":
            raise netlist.NetlistError(f"{instance} is not an ind_q10")
        inductors[key] = netlist.parameter(parts[instance], "l")
    inductors.update(path_resistances(root, parts))

    _, core_body = netlist.subckt(cells_text, "lna_core")
    input_fingers, cascode_fingers, beside_core = core_devices(core_body)

    # Both devices leave the core, so x is held through 1 GOhm to keep a DC
    # path for its wiring capacitance.
    beside_core.append("Rhold x s 1e9")

    core_line = parts["Xcore"].split()
    core_line[2] = "vss"
    core_line[-1] = "lna_core_beside"

    library = "".join([
        netlist.write_subckt("model_input", DEVICE_PORTS, input_fingers),
        netlist.write_subckt("model_cascode", DEVICE_PORTS, cascode_fingers),
        netlist.write_subckt("lna_core_beside", ["g", "s", "d", "vb", "vcas", "lna_en", "vdd", "vss"],
                             beside_core),
        netlist.write_subckt("rx_throw", ["ant", "rxn", "rxo", "rx_en", "rx_enb", "byp", "bypb",
                                          "vdd", "vss"],
                             [parts[name] for name in THROW_PARTS]),
        netlist.write_subckt("rx_beside", [core_line[1], core_line[3], "vb", "vcas", "lna_en", "vdd", "vss"],
                             [" ".join(core_line)]),
        netlist.write_subckt("rx_rd", ["vdd", "drain", "vss"], [parts[name] for name in RD]),
        netlist.write_subckt("rx_cout", ["drain", "rxo", "vss"], [parts[COUT]]),
    ])
    return library, inductors, fingers(input_fingers), fingers(cascode_fingers)


def path_resistances(root, parts):
    """Values of the core's path resistors, from the layout's parameter file."""
    text = (Path(root) / PATH_PARAMETERS).read_text()
    values = {}
    for line in netlist.logical_lines(text):
        words = line.replace("=", " = ").split()
        if words[0].lower() == ".param" and len(words) == 4 and words[2] == "=":
            values[words[1]] = float(words[3])
    resistances = {}
    for instance, key in PATH_RESISTORS.items():
        value = parts[instance].split()[3]
        name = value.strip("{}")
        if name not in values:
            raise netlist.NetlistError(f"{instance}: no value for {value} in {PATH_PARAMETERS}")
        resistances[key] = values[name]
    return resistances


# The core's devices by their terminals: the input device has gate g, source s
# and drain x, the cascode gate vcas, source x and drain d. An extraction
# gives each finger its own instance, named by number and with drain and
# source swapped in every other finger, so the fingers are gathered into one
# subcircuit each, with drain, gate, source and bulk as ports.
MOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
DEVICE_PORTS = ["dd", "gg", "ss", "bb"]
CORE_DEVICES = {
    "input":   {"gate": "g", "channel": {"x", "s"}, "ports": {"x": "dd", "g": "gg", "s": "ss"}},
    "cascode": {"gate": "vcas", "channel": {"d", "x"}, "ports": {"d": "dd", "vcas": "gg", "x": "ss"}},
}


def core_devices(core_body):
    """Finger lines of the input device and the cascode, and every other line."""
    found = {name: [] for name in CORE_DEVICES}
    beside = []
    for line in core_body:
        words = line.split()
        device = None
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk = words[1:5]
            for name, terminals in CORE_DEVICES.items():
                if gate == terminals["gate"] and {drain, source} == terminals["channel"]:
                    device = name
        if device is None:
            wiring = device_wiring(words)
            if wiring:
                name, nodes = wiring
                found[name].append(" ".join([words[0], *nodes, *words[3:]]))
            else:
                beside.append(line)
            continue
        ports = dict(CORE_DEVICES[device]["ports"], **{words[4]: "bb"})
        found[device].append(" ".join([words[0], *(ports[node] for node in words[1:5]), *words[5:]]))
    for name, lines in found.items():
        if fingers(lines) == 0:
            raise netlist.NetlistError(f"lna_core has no {name} device between its terminals")
    return found["input"], found["cascode"], beside


def device_wiring(words):
    """A wiring capacitor on x or s goes with the devices, whose measured Y
    then holds it. The parts deck holds s at ground and leaves the core's own
    x unconnected, so such a capacitor would be lost beside the core. One to
    any other net is taken to the bulk."""
    if words[0][0] not in "Cc" or len(words) < 4:
        return None
    pair = set(words[1:3])
    if not pair & {"x", "s"}:
        return None
    for name in ("input", "cascode"):
        ports = dict(CORE_DEVICES[name]["ports"], vss="bb")
        if pair <= set(ports):
            return name, [ports[node] for node in words[1:3]]
    ports = dict(CORE_DEVICES["input"]["ports"])
    return "input", [ports.get(node, "bb") for node in words[1:3]]


def fingers(lines):
    devices = [line for line in lines if line.split()[0][0] in "Xx"]
    return sum(int(netlist.parameter(line, "ng")) if " ng=" in f" {line}" else 1 for line in devices)


CONTROL_FIXTURE = """
* ---- supplies ----
Vsupply         vdd_source  0    {{vdd}}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {{vddd}}
Rsupply_digital vddd_source vddd 0.5

* ---- decoder and bias at RX high gain (011), self-test idle ----
Vm2  m2_source 0 0
Vm1  m1_source 0 {{vdd}}
Vm0  m0_source 0 {{vdd}}
Rm2  m2_source m2 100
Rm1  m1_source m1 100
Rm0  m0_source m0 100
Rtm  tm  0 100
Rts1 ts1 0 100
Rts0 ts0 0 100
Xdec m2 m1 m0 tm ts1 ts0 vddd tx_en tx_enb bt_en bt_enb rx_en rx_enb
+    lna_en byp bypb det_en ps0 ps1 ps2 vdd 0 decoder
Xbias lna_en det_en vdd 0 vb vcas ibias bias_cgm
"""

ANTENNA_FIXTURE = CONTROL_FIXTURE + """
* ---- ANT node: TX and BT throws, shunt inductor, self-test tap ----
Xsw  ant tx bt tx_en tx_enb bt_en bt_enb vdd 0 sp3t
Xst  ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd 0 selftest
Rtx     tx     0 50
Rbt     bt     0 50
Rtref   tref   0 50
Rstrobe strobe 0 100
Vant    ant    0 dc 0 ac 1
"""

PARTS_FIXTURE = CONTROL_FIXTURE + """
* ---- RX throw with its wells and the bypass, three ports ----
Xthrow throw_ant throw_rxn throw_rxo rx_en rx_enb byp bypb vdd 0 rx_throw
Vthrow_ant throw_ant 0 dc {v_ant} ac 0
Vthrow_rxn throw_rxn 0 dc {v_rxn} ac 0
Vthrow_rxo throw_rxo 0 dc {v_rxo} ac 0

* ---- gate and drain loads beside the devices ----
Xbeside beside_gate beside_drain vb vcas lna_en vdd 0 rx_beside
Vbeside_gate  beside_gate  0 dc {v_gate}  ac 0
Vbeside_drain beside_drain 0 dc {v_drain} ac 0
Ibeside_cas   0 vcas dc 0 ac 0

* ---- drain resistor and output capacitor ----
Xrd   rd_top rd_drain 0 rx_rd
Vrd_top   rd_top   0 dc {{vdd}}
Vrd_drain rd_drain 0 dc {v_drain} ac 0
Xcout cout_drain cout_rxo 0 rx_cout
Vcout_drain cout_drain 0 dc {v_drain} ac 0
Vcout_rxo   cout_rxo   0 dc {v_rxo}

* ---- input device and cascode alone at their bias ----
{input_device}
Vin_gate   in_gate   0 dc {v_gate} ac 0
Vin_drain  in_drain  0 dc {v_mid} ac 0
Vin_source in_source 0 dc {v_source} ac 0
{cascode}
Vcas_gate   cas_gate   0 dc {v_cas} ac 0
Vcas_drain  cas_drain  0 dc {v_drain} ac 0
Vcas_source cas_source 0 dc {v_mid} ac 0

* ---- input device for its drain noise ----
{noise_device}
Vnoise_gate   noise_gate   0 dc {v_gate} ac 1
Vnoise_source noise_source 0 dc {v_source}
Vnoise_drain  noise_bias   0 dc {v_mid}
Vnoise_sense  noise_drain  noise_bias 0
Hnoise        noise_out    0 Vnoise_sense 1

* ---- input device for its drain current sweep ----
{sweep_device}
Vsweep_gate   sweep_gate   0 dc {v_gate}
Vsweep_drain  sweep_drain  0 dc {v_mid}
Vsweep_source sweep_source 0 dc {v_source}

* KLU breaks .noise
.option sparse
"""

# Every source driven in one AC run feeds a circuit of its own, so each run
# gives one column of every admittance matrix.
AC_RUNS = (
    ("vthrow_ant", "vbeside_gate", "vrd_drain", "vcout_drain", "vin_gate", "vcas_gate"),
    ("vthrow_rxn", "vbeside_drain", "vin_drain", "vcas_drain"),
    ("vthrow_rxo", "vin_source", "vcas_source", "ibeside_cas"),
)
DEVICE_TERMINALS = ("gate", "drain", "source")

ADMITTANCES = {
    # name: (run, source whose current is read)
    "y_throw_11":   (0, "vthrow_ant"),
    "y_throw_21":   (0, "vthrow_rxn"),
    "y_throw_31":   (0, "vthrow_rxo"),
    "y_throw_12":   (1, "vthrow_ant"),
    "y_throw_22":   (1, "vthrow_rxn"),
    "y_throw_32":   (1, "vthrow_rxo"),
    "y_throw_33":   (2, "vthrow_rxo"),
    "y_gate":       (0, "vbeside_gate"),
    "y_drain":      (1, "vbeside_drain"),
    "y_rd":         (0, "vrd_drain"),
    "y_cout":       (0, "vcout_drain"),
}

SWEEP_POINTS = (-2, -1, 0, 1, 2)


def parts_deck(root, environment, bias, library):
    """Admittances, device Y parameters, drain noise and drain current sweep."""
    device = {
        "input_device": "Xinput in_drain in_gate in_source 0 model_input",
        "cascode":      "Xcascode cas_drain cas_gate cas_source 0 model_cascode",
        "noise_device": "Xnoise noise_drain noise_gate noise_source 0 model_input",
        "sweep_device": "Xsweep sweep_drain sweep_gate sweep_source 0 model_input",
    }
    fixture = PARTS_FIXTURE.format(**bias, **device)

    control = ["op"]
    control += echo("id_input", "-i(vin_drain)")
    control += echo("id_cascode", "-i(vcas_drain)")
    for run, sources in enumerate(AC_RUNS):
        control += [f"alter @{source}[acmag] = 1" for source in sources]
        control += ["ac lin 1 2.45e9 2.45e9"]
        for name, (column, source) in ADMITTANCES.items():
            if column == run:
                # a source's branch current flows into its positive node
                control += echo_complex(name, f"-{source}#branch")
        for device in ("in", "cas"):
            driven = DEVICE_TERMINALS[run]
            for terminal in DEVICE_TERMINALS:
                control += echo_complex(f"y_{device}_{terminal[0]}{driven[0]}",
                                        f"-v{device}_{terminal}#branch")
        if "ibeside_cas" in sources:
            control += echo_complex("z_cascode_gate", "v(vcas)")
        control += [f"alter @{source}[acmag] = 0" for source in sources]

    control += ["noise v(noise_out) vnoise_gate lin 1 2.45e9 2.45e9"]
    control += echo("drain_noise", "onoise_spectrum")

    low = bias["v_gate"] + SWEEP_POINTS[0] * DEVICE_STEP
    high = bias["v_gate"] + SWEEP_POINTS[-1] * DEVICE_STEP
    control += [f"dc vsweep_gate {low:.6f} {high:.6f} {DEVICE_STEP}"]
    for index, _ in enumerate(SWEEP_POINTS):
        control += echo(f"sweep_id_{index}", f"-i(vsweep_drain)[{index}]")

    return "\n".join([
        header("model_parts: RX chain parts at the chain's operating point, high-gain mode",
               root, environment),
        ".include parts_lib.spice",
        fixture,
        ".control", *control, ".endc", ".end", "",
    ])


def antenna_deck(root, environment):
    """Shunt admittance at ANT of everything but the RX chain, high-gain mode."""
    fixture = ANTENNA_FIXTURE.format()
    control = ["ac lin 1 2.45e9 2.45e9", *echo_complex("y_ant", "-vant#branch")]
    return "\n".join([
        header("model_antenna: shunt admittance at ANT in RX high-gain mode", root, environment),
        f".include {root}/spice/sw_throw_path.spice",
        f".include {root}/spice/sp3t.spice",
        f".include {root}/spice/selftest.spice",
        fixture,
        ".control", *control, ".endc", ".end", "",
    ])


def antenna_names():
    return ["y_ant_re", "y_ant_im"]


def parts_names():
    names = ["id_input", "id_cascode", "drain_noise"]
    for name in [*ADMITTANCES, "z_cascode_gate"]:
        names += [f"{name}_re", f"{name}_im"]
    for device in ("in", "cas"):
        for terminal in DEVICE_TERMINALS:
            for driven in DEVICE_TERMINALS:
                names += [f"y_{device}_{terminal[0]}{driven[0]}_{part}" for part in ("re", "im")]
    names += [f"sweep_id_{index}" for index, _ in enumerate(SWEEP_POINTS)]
    return names


# ============================================================================
# Peak detectors at five tone amplitudes
# ============================================================================

DETECTOR_FIXTURE = """
* ---- supplies ----
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- self-test controls at the RX step, LNA off ----
Vdet     det_source 0 {vdd}
Rdet     det_source det_en 100
Rlna     lna_en 0 100
Rps0     ps0 0 100
Rps1     ps1 0 100
Vps2     ps2_source 0 {vdd}
Rps2     ps2_source ps2 100
Rstrobe  strobe 0 100
Xbias lna_en det_en vdd 0 vb vcas ibias bias_cgm

* ---- tester: one tone at ANT and tref from 50 ohm, both pins terminated ----
Vtone   tone 0 dc 0 sin(0 0.4 2.45e9 2n)
Rant    tone ant  50
Rantl   ant  0    50
Rref    tone tref 50
Rrefl   tref 0    50

Xst ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd 0 selftest
"""


def detector_deck(root, environment):
    """Detector A and B outputs against the tone amplitude at the pins."""
    control = []
    for index, emf in enumerate(DETECTOR_EMF):
        control += [f"alter @vtone[sin] = [ 0 {emf} 2.45e9 2n ]",
                    "tran 34p 20n 0 34p"]
        control += [f"meas tran idle_a_{index} avg v(xst.peaka) from=1n to=2n",
                    f"meas tran idle_b_{index} avg v(xst.peakb) from=1n to=2n",
                    f"meas tran peak_a_{index} avg v(xst.peaka) from=18n to=20n",
                    f"meas tran peak_b_{index} avg v(xst.peakb) from=18n to=20n"]
        control += echo(f"det_a_{index}", f"peak_a_{index} - idle_a_{index}")
        control += echo(f"det_b_{index}", f"peak_b_{index} - idle_b_{index}")

    return "\n".join([
        header("model_detector: peak detectors A and B at five tone amplitudes", root, environment),
        f".include {root}/spice/selftest.spice",
        DETECTOR_FIXTURE,
        "* Trap at 12 points a cycle reads within 1 % of gear at 40 points, in a",
        "* third of the time. The outputs are taken 18 ns after the tone starts.",
        ".option reltol=1e-3 method=trap",
        ".control", *control, ".endc", ".end", "",
    ])


def detector_names():
    names = []
    for index, _ in enumerate(DETECTOR_EMF):
        names += [f"det_a_{index}", f"det_b_{index}"]
    return names
