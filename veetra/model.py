"""Gain, noise figure and IIP3 of the Veetra LNA from the parameters of its blocks.

The amplifier is written as its small-signal circuit at one frequency: the
50 ohm source and the route from the pin to the stage, Cc, the gate line with
Cex, the bias resistor and the damping branch, M1 and M2 as the stage, the
tank (Rq, Ct and the primary), the transformer as Long's compact model, the
source follower and the 200 fF load. Every node obeys
Kirchhoff's current law, Y v = i, and the figures come from the transfer of
the source and of each noise current to the output.

Each transistor enters with its bulk on ground as y = G + jwC on its drain,
gate and source, the conductances (gm, gds, gmb) and the charge model's
transcapacitances at the operating point, and with the noise current of its
channel. M1 adds the second and third derivatives of its drain current.

The gate, contact and route resistance estimates of the drawn cells enter as
resistors with their thermal noise, each between the net it hangs from and a
node of its own, where the devices' moved terminals sit. A transistor whose
body is moved off ground carries a fourth terminal.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.constants import k as BOLTZMANN

T0 = 290.0
KELVIN = 273.15

GROUND = "gnd"
NODES = ("pin", "rfin", "vg", "src", "d1", "tank", "vcas", "out",
         "pri", "sec", "sub_tank", "sub_src", "damp")
TERMINALS = ("d", "g", "s", "b")
NOISE_BLOCKS = ("m1", "m2", "rq", "windings", "buffer", "rest", "estimates")

# Where each device sits when no estimate moves it: (d, g, s, b) of a
# transistor, the two ends of a passive
PLACEMENT = {
    "m1": ("d1", "vg", "src", GROUND),
    "m2": ("tank", "vcas", "d1", GROUND),
    "m3": (GROUND, "tank", "out", GROUND),
    "m4": ("out", GROUND, GROUND, GROUND),
    "cc": ("rfin", "vg"),
    "cex": ("vg", "src"),
    "ct": ("tank", GROUND),
    "ccas": ("vcas", GROUND),
    "rq": ("tank", GROUND),
    "rf": ("vg", GROUND),
    "cd": ("vg", "damp"),
    "rd": ("damp", GROUND),
}
NODE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Two tones at f and f + SPACING, so the beat at SPACING and the second harmonic
# at 2f feed back into M1's third-order product at 2f - (f + SPACING)
SPACING = 10e6


class ModelError(Exception):
    pass


# Parts

@dataclass(frozen=True)
class Transistor:
    """Small-signal transistor: y = G + jwC on (d, g, s), bulk on ground, or on (d, g, s, b).

    Row k, column j is the current into terminal k for a volt on terminal j.
    noise is the drain-to-source noise current density in A^2/Hz.
    """
    conductance: np.ndarray
    capacitance: np.ndarray
    noise: float = 0.0

    def __post_init__(self):
        shapes = set()
        for name in ("conductance", "capacitance"):
            matrix = np.asarray(getattr(self, name), dtype=float)
            if matrix.shape not in ((3, 3), (4, 4)) or not np.all(np.isfinite(matrix)):
                raise ModelError(f"a transistor's {name} must be a finite 3 x 3 or 4 x 4 matrix")
            shapes.add(matrix.shape)
            object.__setattr__(self, name, matrix)
        if len(shapes) != 1:
            raise ModelError("a transistor's conductance and capacitance differ in size")
        if not (math.isfinite(self.noise) and self.noise >= 0):
            raise ModelError(f"a transistor's noise must be finite and not negative, not {self.noise}")

    @classmethod
    def simple(cls, gm, gds=0.0, gmb=0.0, cgs=0.0, cgd=0.0, noise=0.0):
        """Hybrid-pi transistor: gm, gmb and gds from drain to source, Cgs and Cgd."""
        conductance = np.array([[gds, gm, -(gm + gmb + gds)],
                                [0.0, 0.0, 0.0],
                                [-gds, -gm, gm + gmb + gds]])
        capacitance = np.array([[cgd, -cgd, 0.0],
                                [-cgd, cgs + cgd, -cgs],
                                [0.0, -cgs, cgs]])
        return cls(conductance, capacitance, noise)

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance

    @property
    def terminals(self):
        return len(self.conductance)

    @property
    def gm(self):
        return self.conductance[0, 1]

    @property
    def gds(self):
        return self.conductance[0, 0]

    @property
    def gmb(self):
        return -self.conductance[0, 2] - self.gm - self.gds

    @property
    def cgs(self):
        return -self.capacitance[1, 2]

    @property
    def cgd(self):
        return -self.capacitance[1, 0]

    @property
    def cgg(self):
        return self.capacitance[1, 1]


@dataclass(frozen=True)
class Transformer:
    """Long's compact model with both dot ends on AC ground (vdda and vssa).

    The primary runs from vdda through lp and rp to the tank, the secondary
    from vssa through ls and rs to M1's source. cw couples the tank and source
    ends, and each of those ends sees cox in series with rsub parallel csub.
    """
    lp: float
    ls: float
    k: float
    rp: float
    rs: float
    cw: float
    cox_p: float
    rsub_p: float
    csub_p: float
    cox_s: float
    rsub_s: float
    csub_s: float

    @property
    def mutual(self):
        return self.k * math.sqrt(self.lp * self.ls)


@dataclass(frozen=True)
class Estimate:
    """A resistance estimate of a drawn cell, ohms at the corner's temperature."""
    name: str
    a: str
    b: str
    ohms: float

    def __post_init__(self):
        if not (math.isfinite(self.ohms) and self.ohms > 0):
            raise ModelError(f"estimate {self.name} must be a positive resistance, not {self.ohms}")
        if self.a == self.b:
            raise ModelError(f"estimate {self.name} has both ends on {self.a}")


@dataclass(frozen=True)
class Amplifier:
    """Every parameter of the model at one corner, in SI units."""
    freq: float
    temp_c: float
    rs: float
    load: float
    m1: Transistor
    m2: Transistor
    m3: Transistor
    m4: Transistor
    m1_gm2: float
    m1_gm3: float
    m3_gm2: float
    m3_gm3: float
    cc: float
    cex: float
    ct: float
    ccas: float
    rq: float
    rf: float
    cd: float
    rd: float
    route_in: float
    transformer: Transformer
    parasitics: dict = field(default_factory=dict)
    placement: dict = field(default_factory=dict)
    estimates: tuple = ()

    def __post_init__(self):
        unknown = sorted(set(self.placement) - set(PLACEMENT))
        if unknown:
            raise ModelError(f"placement of unknown devices: {', '.join(unknown)}")
        for name, nodes in self.placement.items():
            if len(nodes) != len(PLACEMENT[name]):
                raise ModelError(f"{name} sits on {len(nodes)} nodes, not {len(PLACEMENT[name])}")
        for device in TRANSISTOR_NAMES:
            if self.at(device)[3] != GROUND and getattr(self, device).terminals != 4:
                raise ModelError(f"{device.upper()}'s body sits on {self.at(device)[3]}, "
                                 f"but its admittance has no body terminal")
        names = [estimate.name for estimate in self.estimates]
        if len(set(names)) != len(names):
            raise ModelError("two estimates share a name")
        extra = set(self.nodes) - set(NODES) - {GROUND}
        bad = sorted(node for node in extra if not NODE_NAME.match(node))
        if bad:
            raise ModelError(f"node names must be plain lower-case names, not {', '.join(bad)}")

    @property
    def kelvin(self):
        return self.temp_c + KELVIN

    def at(self, device):
        """Nodes of a device: (d, g, s, b) of a transistor, the ends of a passive."""
        return tuple(self.placement.get(device, PLACEMENT[device]))

    @property
    def nodes(self):
        """Every node of the network: the fixed ones, then those of the estimates."""
        extra = []
        for nodes in list(self.placement.values()) + [(e.a, e.b) for e in self.estimates]:
            for node in nodes:
                if node != GROUND and node not in NODES and node not in extra:
                    extra.append(node)
        return NODES + tuple(extra)


# Network

class Network:
    """Nodal equations Y v = i at one angular frequency, ground not among the nodes."""

    def __init__(self, omega, nodes=NODES):
        self.omega = omega
        self.index = {node: k for k, node in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def node(self, name):
        if name == GROUND:
            return None
        if name not in self.index:
            raise ModelError(f"no node {name}")
        return self.index[name]

    def admittance(self, a, b, y):
        """A two-terminal admittance y between nodes a and b."""
        a, b = self.node(a), self.node(b)
        for one, other in ((a, b), (b, a)):
            if one is not None:
                self.matrix[one, one] += y
                if other is not None:
                    self.matrix[one, other] -= y

    def resistor(self, a, b, ohms):
        self.admittance(a, b, 1 / ohms)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

    def transistor(self, drain, gate, source, device, body=GROUND):
        nodes = [self.node(name) for name in (drain, gate, source, body)[:device.terminals]]
        y = device.admittance(self.omega)
        for k, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                if row is not None and column is not None:
                    self.matrix[row, column] += y[k, j]

    def grounded_inductors(self, first, second, l1, l2, mutual):
        """Two coupled inductors, each from ground to its node.

        v = jw L i gives i = (jw L)^-1 v for the currents leaving the nodes.
        """
        inverse = np.linalg.inv(1j * self.omega * np.array([[l1, mutual], [mutual, l2]]))
        nodes = [self.node(first), self.node(second)]
        for k, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                self.matrix[row, column] += inverse[k, j]

    def solve(self, injections):
        """Node voltages for currents injected into nodes, {node: amps}."""
        current = np.zeros(len(self.index), dtype=complex)
        for name, amps in injections.items():
            k = self.node(name)
            if k is not None:
                current[k] += amps
        try:
            voltages = np.linalg.solve(self.matrix, current)
        except np.linalg.LinAlgError:
            raise ModelError("the nodal equations are singular") from None
        return {name: voltages[k] for name, k in self.index.items()}

    def between(self, voltages, a, b):
        return voltages.get(a, 0) - voltages.get(b, 0)


def amplifier_network(amp, freq):
    """The amplifier's nodal equations at freq, with its source and load."""
    net = Network(2 * math.pi * freq, amp.nodes)
    xfmr = amp.transformer

    # Source, the route to the stage and the input loop
    net.resistor("pin", GROUND, amp.rs)
    net.resistor("pin", "rfin", amp.route_in)
    net.capacitor(*amp.at("cc"), amp.cc)
    net.capacitor(*amp.at("cex"), amp.cex)
    net.resistor(*amp.at("rf"), amp.rf)
    net.capacitor(*amp.at("cd"), amp.cd)
    net.resistor(*amp.at("rd"), amp.rd)

    # Stage and cascode gate
    for device in ("m1", "m2"):
        drain, gate, source, body = amp.at(device)
        net.transistor(drain, gate, source, getattr(amp, device), body)
    net.capacitor(*amp.at("ccas"), amp.ccas)

    # Tank
    net.resistor(*amp.at("rq"), amp.rq)
    net.capacitor(*amp.at("ct"), amp.ct)

    # Transformer, inverting connection
    net.grounded_inductors("pri", "sec", xfmr.lp, xfmr.ls, xfmr.mutual)
    net.resistor("pri", "tank", xfmr.rp)
    net.resistor("sec", "src", xfmr.rs)
    net.capacitor("tank", "src", xfmr.cw)
    for end, substrate, cox, rsub, csub in (("tank", "sub_tank", xfmr.cox_p, xfmr.rsub_p, xfmr.csub_p),
                                            ("src", "sub_src", xfmr.cox_s, xfmr.rsub_s, xfmr.csub_s)):
        net.capacitor(end, substrate, cox)
        net.resistor(substrate, GROUND, rsub)
        net.capacitor(substrate, GROUND, csub)

    # Buffer and load; M4's gate and source sit on AC ground
    for device in ("m3", "m4"):
        drain, gate, source, body = amp.at(device)
        net.transistor(drain, gate, source, getattr(amp, device), body)
    net.capacitor("out", GROUND, amp.load)

    # Wiring and the resistance estimates
    for (a, b), farads in amp.parasitics.items():
        net.capacitor(a, b, farads)
    for estimate in amp.estimates:
        net.resistor(estimate.a, estimate.b, estimate.ohms)
    return net


# Transfers

def source_response(amp, freq):
    """Node voltages for a 1 V source EMF, fed as its Norton current."""
    return amplifier_network(amp, freq).solve({"pin": 1 / amp.rs})


def gate_source(amp, voltages):
    """M1's vgs at its own terminals."""
    _, gate, source, _ = amp.at("m1")
    return voltages.get(gate, 0) - voltages.get(source, 0)


def gain_db(amp):
    """Voltage gain from the source's available voltage, EMF/2, to the load."""
    return 20 * math.log10(abs(2 * source_response(amp, amp.freq)["out"]))


def gain_budget(amp):
    """The gain split at M1's gate-source, the tank and the load, in dB.

    input_loop is vgs over the available voltage, stage the tank over vgs (M1,
    M2, the tank and the transformer's feedback), buffer the load over the tank.
    """
    v = source_response(amp, amp.freq)
    vgs = gate_source(amp, v)
    return {
        "input_loop": 20 * math.log10(abs(2 * vgs)),
        "stage": 20 * math.log10(abs(v["tank"] / vgs)),
        "buffer": 20 * math.log10(abs(v["out"] / v["tank"])),
    }


# Noise

def noise_sources(amp):
    """(name, block, node the current leaves, node it enters, A^2/Hz) of every noise current.

    Resistors are thermal at the corner's temperature. The source resistor is
    not among them; its 4kT0/Rs is the reference of the noise figure.
    """
    four_kt = 4 * BOLTZMANN * amp.kelvin
    xfmr = amp.transformer

    def channel(device):
        drain, _, source, _ = amp.at(device)
        return drain, source

    sources = [
        ("m1", "m1", *channel("m1"), amp.m1.noise),
        ("m2", "m2", *channel("m2"), amp.m2.noise),
        ("m3", "buffer", *channel("m3"), amp.m3.noise),
        ("m4", "buffer", *channel("m4"), amp.m4.noise),
        ("rq", "rq", *amp.at("rq"), four_kt / amp.rq),
        ("rf", "rest", *amp.at("rf"), four_kt / amp.rf),
        ("rd", "rest", *amp.at("rd"), four_kt / amp.rd),
        ("route_in", "rest", "pin", "rfin", four_kt / amp.route_in),
        ("rp", "windings", "pri", "tank", four_kt / xfmr.rp),
        ("rs", "windings", "sec", "src", four_kt / xfmr.rs),
        ("rsub_p", "windings", "sub_tank", GROUND, four_kt / xfmr.rsub_p),
        ("rsub_s", "windings", "sub_src", GROUND, four_kt / xfmr.rsub_s),
    ]
    sources += [(estimate.name, "estimates", estimate.a, estimate.b, four_kt / estimate.ohms)
                for estimate in amp.estimates]
    return sources


def noise_terms(amp):
    """F - 1 of each noise current: its output noise over the source's, at T0.

    F = 1 + sum |H_k|^2 S_k / (|H_s|^2 4kT0/Rs), with H_s the transfer of the
    source's Norton current (H. T. Friis, "Noise figures of radio receivers",
    Proc. IRE, 1944, defines F as the added output noise over the part of the
    source).
    """
    net = amplifier_network(amp, amp.freq)
    reference = abs(net.solve({"pin": 1.0})["out"]) ** 2 * 4 * BOLTZMANN * T0 / amp.rs
    if reference == 0:
        raise ModelError("the source does not reach the output")
    terms = {}
    for name, _, leaves, enters, density in noise_sources(amp):
        out = net.solve({leaves: -1.0, enters: 1.0})["out"]
        terms[name] = abs(out) ** 2 * density / reference
    return terms


def nf_db(amp):
    return 10 * math.log10(1 + sum(noise_terms(amp).values()))


def noise_shares(amp):
    """Share of each block in the added noise, percent, as the noise bench splits it."""
    terms = noise_terms(amp)
    total = sum(terms.values())
    if total == 0:
        raise ModelError("the amplifier adds no noise, so there are no shares")
    blocks = {name: block for name, block, *_ in noise_sources(amp)}
    shares = dict.fromkeys(NOISE_BLOCKS, 0.0)
    for name, value in terms.items():
        shares[blocks[name]] += 100 * value / total
    return shares


# Linearity

def textbook_intercept(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3.

    A_IIP3 = sqrt(4/3 |a1/a3|) (B. Razavi, "RF Microelectronics", 2nd ed.,
    Section 2.2, Intermodulation).
    """
    if a3 == 0:
        raise ModelError("a3 is zero, so there is no third-order intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def effective_gm3(gm2, gm3, beat, second):
    """M1's third-order coefficient with the second-order products fed back.

    beat and second are vgs per ampere along the channel at the tones'
    difference and at twice the tone. The product at 2f1 - f2 is
    3/4 vgs1^2 vgs2* [gm3 + 2/3 gm2^2 (2 G(f1 - f2) + G(2 f1))] (the method of
    nonlinear currents, P. Wambacq and W. Sansen, "Distortion Analysis of
    Analog Integrated Circuits", Kluwer, 1998, Chapter 3).
    """
    return gm3 + 2 / 3 * gm2 ** 2 * (2 * beat + second)


def intercept_emf(h_out, product):
    """EMF amplitude of each tone at the intercept.

    h_out is v_out per volt of EMF and product the third-order coefficient
    from EMF to output, so that two tones of amplitude E give 3/4 product E^3
    at 2f1 - f2. The two meet at E^2 = 4 |h_out| / (3 |product|).
    """
    if product == 0:
        raise ModelError("no third-order product reaches the output, so there is no intercept")
    return math.sqrt(4 * abs(h_out) / (3 * abs(product)))


def available_dbm(emf_amplitude, rs):
    """Available power of a source of EMF amplitude E and resistance rs: E^2 / (8 rs)."""
    return 10 * math.log10(emf_amplitude ** 2 / (8 * rs) / 1e-3)


# Transistors whose third-order products reach the output
NONLINEAR = ("m1", "m3")


def third_order_product(amp, device):
    """Third-order coefficient from EMF to output through one transistor's gm2 and gm3.

    With a_gs its vgs per volt of EMF and t_out the output per ampere along its
    channel, it is t_out gm3_eff |a_gs|^2 a_gs.
    """
    leaves, gate, enters, _ = amp.at(device)
    source = enters
    gm2, gm3 = getattr(amp, f"{device}_gm2"), getattr(amp, f"{device}_gm3")
    channel = {leaves: -1.0, enters: 1.0}

    def vgs_along_channel(freq):
        net = amplifier_network(amp, freq)
        return net.between(net.solve(channel), gate, source)

    net = amplifier_network(amp, amp.freq)
    along = net.solve(channel)
    a_gs = net.between(net.solve({"pin": 1 / amp.rs}), gate, source)
    gm3_eff = effective_gm3(gm2, gm3, vgs_along_channel(SPACING), vgs_along_channel(2 * amp.freq))
    return along["out"] * gm3_eff * abs(a_gs) ** 2 * a_gs


def iip3_dbm(amp, devices=NONLINEAR):
    """Input intercept, available power of each tone, from the devices' third-order products.

    The products of M1 and the follower M3 add as phasors at the output, and
    the fundamental meets their sum. The second-order products of one device
    that reach the other are left out.
    """
    product = sum(third_order_product(amp, device) for device in devices)
    emf = intercept_emf(source_response(amp, amp.freq)["out"], product)
    return available_dbm(emf, amp.rs)


# Parameters file

TRANSISTOR_NAMES = ("m1", "m2", "m3", "m4")
PASSIVE_NAMES = ("cc", "cex", "ct", "ccas", "rq", "rf", "cd", "rd", "route_in")
TRANSFORMER_NAMES = tuple(item.name for item in fields(Transformer))
SCALAR_NAMES = ("freq", "temp_c", "rs", "load", "m1_gm2", "m1_gm3", "m3_gm2", "m3_gm3")
SIGNED_NAMES = ("temp_c", "m1_gm2", "m1_gm3", "m3_gm2", "m3_gm3")


def matrix_names(device, kind, size=3):
    terminals = TERMINALS[:size]
    return [f"{device}.{kind}.{row}{column}" for row in terminals for column in terminals]


def required_names():
    names = list(SCALAR_NAMES) + list(PASSIVE_NAMES)
    names += [f"xfmr.{name}" for name in TRANSFORMER_NAMES]
    for device in TRANSISTOR_NAMES:
        names += matrix_names(device, "g") + matrix_names(device, "c") + [f"{device}.noise"]
    return names


def body_names(device):
    """The entries a transistor's body terminal adds to its 3 x 3 matrices."""
    return [name for kind in ("g", "c") for name in matrix_names(device, kind, 4)
            if name not in matrix_names(device, kind)]


def parse_parameters(text, origin="parameters"):
    """Amplifier from lines of name = value.

    c.A.B = farads adds wiring between nodes A and B, r.NAME.A.B = ohms a
    resistance estimate, and node.DEVICE = NODE ... moves a device off its
    usual nodes. A transistor with its body off ground has 4 x 4 matrices.
    """
    values = {}
    placement = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ModelError(f"{origin}, line {number}: not name = value: {line!r}")
        if name in values or name in placement:
            raise ModelError(f"{origin}, line {number}: {name} given twice")
        if name.startswith("node."):
            device = name[len("node."):]
            if device not in PLACEMENT:
                raise ModelError(f"{origin}, line {number}: {name} names no device")
            placement[device] = tuple(value.split())
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{origin}, line {number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{origin}, line {number}: {name} is {value.strip()}")
        values[name] = number_value

    estimates = []
    for name in [name for name in values if name.startswith("r.")]:
        parts = name.split(".")
        if len(parts) != 4 or not all(parts[1:]):
            raise ModelError(f"{origin}: {name} does not name an estimate and its two nodes")
        if values[name] <= 0:
            raise ModelError(f"{origin}: {name} must be positive")
        estimates.append(Estimate(parts[1], parts[2], parts[3], values.pop(name)))
    known = set(NODES) | {GROUND} | {node for nodes in placement.values() for node in nodes} \
        | {node for estimate in estimates for node in (estimate.a, estimate.b)}

    parasitics = {}
    for name in [name for name in values if name.startswith("c.")]:
        parts = name.split(".")
        if len(parts) != 3 or any(node not in known for node in parts[1:]) or parts[1] == parts[2]:
            raise ModelError(f"{origin}: {name} does not name two model nodes")
        if values[name] < 0:
            raise ModelError(f"{origin}: {name} is negative")
        parasitics[(parts[1], parts[2])] = values.pop(name)

    required = required_names()
    sizes = {}
    for device in TRANSISTOR_NAMES:
        present = [name for name in body_names(device) if name in values]
        if present:
            missing = [name for name in body_names(device) if name not in values]
            if missing:
                raise ModelError(f"{origin}: {device} has a body terminal but lacks {', '.join(missing)}")
            required += body_names(device)
        sizes[device] = 4 if present else 3
    missing = [name for name in required if name not in values]
    if missing:
        raise ModelError(f"{origin}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in required]
    if unknown:
        raise ModelError(f"{origin}: unknown {', '.join(unknown)}")
    positive = [name for name in SCALAR_NAMES + PASSIVE_NAMES if name not in SIGNED_NAMES]
    positive += ["xfmr.lp", "xfmr.ls", "xfmr.rp", "xfmr.rs", "xfmr.rsub_p", "xfmr.rsub_s"]
    for name in positive:
        if values[name] <= 0:
            raise ModelError(f"{origin}: {name} must be positive, not {values[name]}")
    if not 0 <= values["xfmr.k"] < 1:
        raise ModelError(f"{origin}: xfmr.k must lie in [0, 1), not {values['xfmr.k']}")

    def transistor(device):
        terminals = TERMINALS[:sizes[device]]

        def matrix(kind):
            return np.array([[values[f"{device}.{kind}.{row}{column}"] for column in terminals]
                             for row in terminals])
        return Transistor(matrix("g"), matrix("c"), values[f"{device}.noise"])

    return Amplifier(
        freq=values["freq"], temp_c=values["temp_c"], rs=values["rs"], load=values["load"],
        m1=transistor("m1"), m2=transistor("m2"), m3=transistor("m3"), m4=transistor("m4"),
        **{name: values[name] for name in SCALAR_NAMES[4:]},
        **{name: values[name] for name in PASSIVE_NAMES},
        transformer=Transformer(**{name: values[f"xfmr.{name}"] for name in TRANSFORMER_NAMES}),
        parasitics=parasitics, placement=placement, estimates=tuple(estimates),
    )


def format_parameters(amp, title="Model parameters"):
    lines = [f"# {title}"]
    lines += [f"{name} = {float(getattr(amp, name))!r}" for name in SCALAR_NAMES + PASSIVE_NAMES]
    lines += [f"xfmr.{name} = {float(getattr(amp.transformer, name))!r}" for name in TRANSFORMER_NAMES]
    for device in TRANSISTOR_NAMES:
        transistor = getattr(amp, device)
        for kind, matrix in (("g", transistor.conductance), ("c", transistor.capacitance)):
            for name, value in zip(matrix_names(device, kind, transistor.terminals), matrix.flatten()):
                lines.append(f"{name} = {float(value)!r}")
        lines.append(f"{device}.noise = {float(transistor.noise)!r}")
    lines += [f"c.{a}.{b} = {float(farads)!r}" for (a, b), farads in sorted(amp.parasitics.items())]
    lines += [f"node.{device} = {' '.join(nodes)}" for device, nodes in sorted(amp.placement.items())]
    lines += [f"r.{e.name}.{e.a}.{e.b} = {float(e.ohms)!r}" for e in amp.estimates]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    return parse_parameters(text, str(path))


# Figures

def figures(amp):
    result = {
        "gain_db": gain_db(amp),
        "nf_db": nf_db(amp),
        "iip3_dbm": iip3_dbm(amp),
        "iip3_m1_dbm": iip3_dbm(amp, ("m1",)),
        "iip3_buffer_dbm": iip3_dbm(amp, ("m3",)),
    }
    result.update({f"budget_{name}_db": value for name, value in gain_budget(amp).items()})
    result.update({f"share_{name}_pct": value for name, value in noise_shares(amp).items()})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="veetra.model",
                                     description="Print the model's figures from a parameters file.")
    parser.add_argument("parameters", metavar="FILE", help="name = value lines")
    args = parser.parse_args(argv)
    try:
        result = figures(read_parameters(args.parameters))
    except ModelError as error:
        parser.exit(1, f"{parser.prog}: error: {error}\n")
    for name, value in result.items():
        sys.stdout.write(f"{name} = {value:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
