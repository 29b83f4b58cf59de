"""System model of the sakbb filter: the two-stage op-amp inside the Sallen-Key network."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize, signal

from sakbb.measure import f3db_hz

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# In-channel band of the receiver, as the noise row integrates it
CHANNEL_LOW = 10e3
CHANNEL_HIGH = 2e6

# Long record: 2^16 samples at 65.536 MHz puts every tone on a 1 kHz bin
RECORD_SAMPLES = 2**16
SAMPLE_RATE = 65.536e6


@dataclass
class Network:
    """The Sallen-Key network with its source, lumped as the kit models it.

    Each res_high_po carries half its body capacitance at either end, so the
    node capacitances to vss (c_in, c_pole, c_mid, c_inp) are exact lumps.
    R1 is r1_pole from in to the stopband pole's node, which c_pole holds to
    vss, and the rest of r1 on to mid. A network without the pole has r1_pole
    of zero.
    """

    source: float
    r1: float
    r2: float
    c1: float
    c_in: float
    c_mid: float
    c_inp: float
    r1_pole: float = 0.0
    c_pole: float = 0.0

    @property
    def has_pole(self):
        return self.r1_pole > 0.0

    @property
    def c2(self):
        return self.c_inp


@dataclass
class OpAmp:
    """Two-stage Miller op-amp with the split branch out1, Ca, a, Mz (Rz), b, Cb, out.

    Rb holds node a at vdd, which is AC ground. The input pair drives out1 with
    gm1 (v_inp - v_inn), and M6 drives out with gm6 v_out1, both as currents
    leaving the node, so the DC gain gm1 r_out1 gm6 r_out is positive. The sink
    M7 couples out into the bias node vbn through its Cgd and answers with gm7,
    which loads out with about a picofarad below the bias node's pole.

    Half of gm1 reaches out1 through the pfet mirror, whose gate node lags by
    mirror_tau. A mirror_tau of zero leaves that node out.
    """

    gm1: float
    r_out1: float
    c_out1: float
    ca: float
    c_a: float
    rb: float
    rz: float
    c_b: float
    cb: float
    gm6: float
    c_gd6: float
    r_out: float
    c_load: float
    gm7: float
    c_gd7: float
    r_bias: float
    c_bias: float
    mirror_tau: float = 0.0
    g_input: float = 0.0
    c_input: float = 0.0
    offset: float = 0.0
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e12]))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(2))

    @property
    def cc(self):
        return self.ca * self.cb / (self.ca + self.cb)

    @property
    def dc_gain(self):
        return self.gm1 * self.r_out1 * self.gm6 * self.r_out

    @property
    def gbw(self):
        return self.gm1 / (2.0 * math.pi * self.cc)

    def input_noise(self, frequency):
        """Input-referred noise density in V/sqrt(Hz), interpolated on log axes."""
        density = np.maximum(self.noise_density, 1e-30)
        return np.exp(
            np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(density))
        )


# Node order of the whole filter
FILTER_NODES = ("in", "mid", "inp", "out1", "a", "b", "out", "vbn")
# Node order of the op-amp alone, driven at its pins
OPAMP_NODES = ("out1", "a", "b", "out", "vbn")
# Gate node of the stage 1 mirror, present where mirror_tau is set
MIRROR = "mirror"


class Circuit:
    """Nodal equations G v + s C v = B u, one KCL row a node, currents leaving."""

    def __init__(self, nodes):
        self.nodes = {name: index for index, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, first, second, value):
        i = self.nodes.get(first)
        j = self.nodes.get(second)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def conductance(self, first, second, value):
        self._stamp(self.g, first, second, value)

    def capacitor(self, first, second, value):
        self._stamp(self.c, first, second, value)

    def transconductance(self, node, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) leaving node."""
        row = self.nodes[node]
        if control_plus is not None:
            self.g[row, self.nodes[control_plus]] += value
        if control_minus is not None:
            self.g[row, self.nodes[control_minus]] -= value

    def vector(self, node, value=1.0):
        column = np.zeros(len(self.nodes))
        column[self.nodes[node]] = value
        return column

    def solve(self, frequency, injection):
        """Node voltages at each frequency for the injected currents (one column)."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        matrices = self.g[None, :, :] + s[:, None, None] * self.c[None, :, :]
        columns = np.broadcast_to(injection, (s.size, injection.size))[..., None]
        return np.linalg.solve(matrices, columns)[..., 0]

    def state_space(self, injection, output):
        """scipy.signal state space from the injected current to one node voltage."""
        inverse = np.linalg.inv(self.c)
        return signal.StateSpace(
            -inverse @ self.g,
            (inverse @ injection)[:, None],
            self.vector(output)[None, :],
            np.zeros((1, 1)),
        )


def _inner_nodes(opamp):
    return (MIRROR,) if opamp.mirror_tau > 0.0 else ()


def _stamp_opamp(circuit, opamp, inp, inn):
    if opamp.mirror_tau > 0.0:
        # The mirror node is scaled to a unit conductance, so its capacitance is mirror_tau.
        circuit.transconductance("out1", inp, inn, opamp.gm1 / 2.0)
        circuit.transconductance(MIRROR, inp, inn, opamp.gm1 / 2.0)
        circuit.conductance(MIRROR, None, 1.0)
        circuit.capacitor(MIRROR, None, opamp.mirror_tau)
        circuit.transconductance("out1", MIRROR, None, -1.0)
    else:
        circuit.transconductance("out1", inp, inn, opamp.gm1)
    circuit.conductance("out1", None, 1.0 / opamp.r_out1)
    circuit.capacitor("out1", None, opamp.c_out1)
    circuit.capacitor("out1", "a", opamp.ca)
    circuit.capacitor("a", None, opamp.c_a)
    circuit.conductance("a", None, 1.0 / opamp.rb)
    circuit.conductance("a", "b", 1.0 / opamp.rz)
    circuit.capacitor("b", None, opamp.c_b)
    circuit.capacitor("b", "out", opamp.cb)
    circuit.transconductance("out", "out1", None, opamp.gm6)
    circuit.capacitor("out1", "out", opamp.c_gd6)
    circuit.conductance("out", None, 1.0 / opamp.r_out)
    circuit.capacitor("out", None, opamp.c_load)
    circuit.transconductance("out", "vbn", None, opamp.gm7)
    circuit.capacitor("out", "vbn", opamp.c_gd7)
    circuit.conductance("vbn", None, 1.0 / opamp.r_bias)
    circuit.capacitor("vbn", None, opamp.c_bias)


def opamp_circuit(opamp):
    """The op-amp alone with its differential input as the drive (inn at ground)."""
    circuit = Circuit(OPAMP_NODES + ("drive",) + _inner_nodes(opamp))
    _stamp_opamp(circuit, opamp, "drive", None)
    # The drive node is held by a unit conductance fed with a unit current.
    circuit.conductance("drive", None, 1.0)
    return circuit


def open_loop_gain(opamp, frequency):
    """A(jf) from v_inp - v_inn to out, with the load that the fit saw."""
    circuit = opamp_circuit(opamp)
    voltages = circuit.solve(frequency, circuit.vector("drive"))
    return voltages[:, circuit.nodes["out"]]


def filter_circuit(network, opamp):
    """The whole filter: source, network, follower op-amp with its input loading."""
    nodes = FILTER_NODES + _inner_nodes(opamp)
    if network.has_pole:
        nodes = nodes[:1] + ("pole",) + nodes[1:]
    circuit = Circuit(nodes)
    circuit.conductance("in", None, 1.0 / network.source)
    circuit.capacitor("in", None, network.c_in)
    for first, second, resistance in _r1_pieces(network):
        circuit.conductance(first, second, 1.0 / resistance)
    if network.has_pole:
        circuit.capacitor("pole", None, network.c_pole)
    circuit.capacitor("mid", None, network.c_mid)
    circuit.capacitor("mid", "out", network.c1)
    circuit.conductance("mid", "inp", 1.0 / network.r2)
    circuit.capacitor("inp", None, network.c_inp + opamp.c_input)
    circuit.conductance("inp", None, opamp.g_input)
    _stamp_opamp(circuit, opamp, "inp", "out")
    return circuit


def _r1_pieces(network):
    """R1 as (node, node, resistance), split at the pole's node where there is one."""
    if not network.has_pole:
        return [("in", "mid", network.r1)]
    return [("in", "pole", network.r1_pole), ("pole", "mid", network.r1 - network.r1_pole)]


def filter_response(network, opamp, frequency):
    """H(jf) from the open-circuit source voltage to out."""
    circuit = filter_circuit(network, opamp)
    drive = circuit.vector("in", 1.0 / network.source)
    return circuit.solve(frequency, drive)[:, circuit.nodes["out"]]


def filter_system(network, opamp):
    """H(s) as a scipy.signal state-space system, for lsim, step or freqresp.

    The polynomial form would span some 70 decades in its coefficients, so the
    state space is kept.
    """
    circuit = filter_circuit(network, opamp)
    return circuit.state_space(circuit.vector("in", 1.0 / network.source), "out")


def filter_f3db_hz(network, opamp, frequency=None):
    """-3 dB frequency of the model, by the same extractor as the transistor sweep."""
    if frequency is None:
        frequency = np.logspace(3, 8, 501)
    return f3db_hz(frequency, filter_response(network, opamp, frequency))


def gain_error(network, opamp):
    """Fractional shortfall of the DC gain from unity."""
    return 1.0 - abs(filter_response(network, opamp, np.array([1.0]))[0])


def ideal_opamp(opamp, unity_gain_hz=10e9):
    """An op-amp close to wt/s far beyond the filter, with the input loading and offset of opamp.

    Rz is 1/gm6 and the inner capacitances are a femtofarad against a 1 pF Cc,
    which puts the second pole near 80 THz.
    """
    ca, cb = 1.5e-12, 3e-12
    return OpAmp(
        gm1=2.0 * math.pi * unity_gain_hz * ca * cb / (ca + cb), r_out1=1e9, c_out1=1e-15,
        ca=ca, c_a=1e-15, rb=1e12, rz=1.0, c_b=1e-15, cb=cb,
        gm6=1.0, c_gd6=1e-18, r_out=1e6, c_load=1e-15,
        gm7=1e-6, c_gd7=1e-18, r_bias=1e3, c_bias=1e-15,
        g_input=opamp.g_input, c_input=opamp.c_input, offset=opamp.offset,
    )


def _input_injection(circuit, opamp):
    """Currents into the op-amp's nodes for a unit differential input, as gm1 hands them out."""
    if opamp.mirror_tau > 0.0:
        return -opamp.gm1 / 2.0 * (circuit.vector("out1") + circuit.vector(MIRROR))
    return -opamp.gm1 * circuit.vector("out1")


def output_noise_density(network, opamp, frequency, temperature_c):
    """Output noise density in V/sqrt(Hz): the three resistors and the op-amp's input noise.

    The op-amp's noise enters through gm1, the same path as a signal at inp.
    """
    thermal = 4.0 * BOLTZMANN * (temperature_c + ZERO_CELSIUS)
    circuit = filter_circuit(network, opamp)
    out = circuit.nodes["out"]
    sources = [("in", None, network.source)] + _r1_pieces(network) + [("mid", "inp", network.r2)]
    power = np.zeros(len(frequency))
    for first, second, resistance in sources:
        injection = circuit.vector(first)
        if second is not None:
            injection = injection - circuit.vector(second)
        transfer = circuit.solve(frequency, injection)[:, out]
        power += np.abs(transfer) ** 2 * thermal / resistance
    transfer = circuit.solve(frequency, _input_injection(circuit, opamp))[:, out]
    power += np.abs(transfer) ** 2 * opamp.input_noise(frequency) ** 2
    return np.sqrt(power)


def integrated_noise(network, opamp, temperature_c, low=CHANNEL_LOW, high=CHANNEL_HIGH):
    frequency = np.logspace(math.log10(low), math.log10(high), 2001)
    density = output_noise_density(network, opamp, frequency, temperature_c)
    return math.sqrt(np.trapezoid(density**2, frequency))


def distortion_coefficients(amplitude, ratios):
    """a2, a3, ... of y + a2 y^2 + a3 y^3 + ... that give the harmonics HD2, HD3, ...

    ratios are fractions of the amplitude of y. The power y^n of a cosine holds
    harmonics n, n - 2, ... with weights C(n, (n - k)/2) / 2^(n - 1), so the
    system is triangular.
    """
    ratios = np.asarray(ratios, dtype=float)
    orders = np.arange(2, ratios.size + 2)
    weights = np.zeros((ratios.size, ratios.size))
    for column, power in enumerate(orders):
        for row, harmonic in enumerate(orders):
            if harmonic <= power and (power - harmonic) % 2 == 0:
                weights[row, column] = (
                    math.comb(power, (power - harmonic) // 2) / 2.0 ** (power - 1) * amplitude**power
                )
    return tuple(np.linalg.solve(weights, ratios * amplitude))


@dataclass
class Record:
    """A long steady-state record of the output and its in-channel SNDR."""

    time: np.ndarray
    output: np.ndarray
    sndr_db: float


def sndr(
    network,
    opamp,
    temperature_c,
    tones,
    distortion=(),
    seed=1,
    samples=RECORD_SAMPLES,
    rate=SAMPLE_RATE,
    noise=True,
    common_mode=0.95,
):
    """In-channel SNDR of the first tone of tones [(frequency, amplitude), ...].

    The tones pass the model's H(jf) in steady state, the output's swing about
    its DC level takes the distortion polynomial, and noise shaped by the output
    noise density comes from a generator with a fixed seed. The record sits at
    the common mode times the DC gain, plus the offset. Every tone must sit on
    a bin of the record.
    """
    resolution = rate / samples
    bins = np.arange(samples // 2 + 1)
    frequency = bins * resolution
    spectrum = np.zeros(bins.size, dtype=complex)
    for tone_frequency, amplitude in tones:
        index = tone_frequency / resolution
        if abs(index - round(index)) > 1e-9 or not 0 < round(index) < bins[-1]:
            raise ValueError(f"tone at {tone_frequency:g} Hz is not on a bin of the record")
        index = int(round(index))
        response = filter_response(network, opamp, frequency[index : index + 1])[0]
        spectrum[index] += amplitude * response * samples / 2.0

    output = np.fft.irfft(spectrum, n=samples)
    output = output + sum(
        coefficient * output**power for power, coefficient in enumerate(distortion, start=2)
    )

    if noise:
        generator = np.random.default_rng(seed)
        density = np.zeros(bins.size)
        density[1:] = output_noise_density(network, opamp, frequency[1:], temperature_c)
        # One-sided density S gives a bin power S * resolution = 2 |X|^2 / N^2.
        scale = density * math.sqrt(resolution / 4.0) * samples
        noise_spectrum = scale * (
            generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)
        )
        noise_spectrum[0] = 0.0
        output = output + np.fft.irfft(noise_spectrum, n=samples)

    power = 2.0 * np.abs(np.fft.rfft(output)) ** 2 / samples**2
    channel = (frequency >= CHANNEL_LOW) & (frequency <= CHANNEL_HIGH)
    signal_index = int(round(tones[0][0] / resolution))
    if not channel[signal_index]:
        raise ValueError("the first tone must lie in the channel")
    signal_power = power[signal_index]
    rest = float(np.sum(power[channel]) - signal_power)
    if rest <= 1e-20 * signal_power:
        raise ValueError("no noise or distortion in the channel: the SNDR is unbounded")
    time = np.arange(samples) / rate
    level = common_mode * (1.0 - gain_error(network, opamp)) + opamp.offset
    return Record(time, output + level, 10.0 * math.log10(signal_power / rest))


# Parameter extraction from block runs

def network_from_admittances(frequency, drive_in, drive_inp, source):
    """Network from two AC runs of sakbb_sk at one frequency, one port driven at a time.

    drive_in and drive_inp each hold (i_in, i_inp, i_out, v_mid), or (i_in,
    i_inp, i_out, v_mid, v_pole) for a network with the stopband pole: currents
    into the network at its ports and the voltages of its inner nodes, with the
    driven port at 1 V and the other two held at 0.
    """
    omega = 2.0 * math.pi * frequency
    current_in, current_inp, current_out, v_mid = drive_in[:4]
    v_pole = drive_in[4] if len(drive_in) > 4 else None
    g2 = (-current_inp / v_mid).real
    c1 = (-current_out / (1j * omega * v_mid)).real

    # i_in = g1 (1 - v_first) + j omega c_in, two real unknowns in one complex equation
    first = v_mid if v_pole is None else v_pole
    across = 1.0 - first
    g1 = current_in.real / across.real
    c_in = (current_in.imag - g1 * across.imag) / omega

    if v_pole is None:
        leaving = g1 * (v_mid - 1.0) + g2 * v_mid + 1j * omega * c1 * v_mid
        c_mid = (-leaving / (1j * omega * v_mid)).real
        r1, r1_pole, c_pole = 1.0 / g1, 0.0, 0.0
    else:
        # mid: g_rest (v_pole - v_mid) = (g2 + j omega (c1 + c_mid)) v_mid, again two real unknowns
        span = v_pole - v_mid
        target = (g2 + 1j * omega * c1) * v_mid
        matrix = np.array([[span.real, omega * v_mid.imag], [span.imag, -omega * v_mid.real]])
        g_rest, c_mid = np.linalg.solve(matrix, np.array([target.real, target.imag]))
        arriving = g1 * (1.0 - v_pole) - g_rest * span
        c_pole = (arriving / (1j * omega * v_pole)).real
        r1, r1_pole = 1.0 / g1 + 1.0 / g_rest, 1.0 / g1

    v_mid_b = drive_inp[3]
    c_inp = ((drive_inp[1] - g2 * (1.0 - v_mid_b)) / (1j * omega)).real
    return Network(
        source=source, r1=r1, r2=1.0 / g2, c1=c1, c_in=c_in, c_mid=c_mid, c_inp=c_inp,
        r1_pole=r1_pole, c_pole=c_pole,
    )


PARAMETERS = (
    "gm1", "r_out1", "c_out1", "ca", "c_a", "rb", "rz", "c_b", "cb",
    "gm6", "c_gd6", "r_out", "c_load", "gm7", "c_gd7", "r_bias", "c_bias", "mirror_tau",
)


# The Miller plates and Rb keep their node-by-node values. Left free, the joint fit
# trades them against gm1 and Rz and drifts far from the drawn plates.
HELD = ("ca", "cb", "rb")

# The mirror pole starts above the band, where it barely shows, and the search brings it down.
MIRROR_START_HZ = 300e6

# The drive run's out node is A(jf) itself, which the filter's loop closes around,
# so it weighs this much more than the inner nodes.
OPEN_LOOP_WEIGHT = 10.0


def _node_voltages(opamp, frequency, drive, currents):
    """Voltages of out1, a, b, out and vbn for a differential drive and test currents."""
    circuit = opamp_circuit(opamp)
    voltages = circuit.solve(frequency, circuit.vector("drive")) * drive[:, None]
    for node, current in currents.items():
        voltages += circuit.solve(frequency, circuit.vector(node)) * current[:, None]
    return voltages[:, [circuit.nodes[name] for name in OPAMP_NODES]]


def _linear_fit(rows, target, passes=3):
    """Non-negative least squares over complex rows, each scaled to the size of its terms.

    The first pass scales a row by its largest entry, later passes by the terms
    of the previous solution, so that every frequency weighs alike.
    """
    rows = np.asarray(rows, dtype=complex)
    target = np.asarray(target, dtype=complex)
    if not np.any(target):
        raise ValueError("no run drives this node's KCL: the runs do not determine the form")
    weight = 1.0 / np.maximum(np.abs(target), np.max(np.abs(rows), axis=1))
    for _ in range(passes):
        matrix = np.vstack([(rows * weight[:, None]).real, (rows * weight[:, None]).imag])
        vector = np.concatenate([(target * weight).real, (target * weight).imag])
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0.0):
            raise ValueError("the open-loop runs do not determine the two-stage form")
        solution = optimize.lsq_linear(matrix / scale, vector, bounds=(0.0, np.inf)).x / scale
        weight = 1.0 / (np.sum(np.abs(rows * solution), axis=1) + np.abs(target))
    return solution


def _starting_point(s, runs):
    """A first guess node by node, each KCL linear in its elements.

    runs holds (voltages, currents): the node voltages (v_diff, v_out1, v_a,
    v_b, v_out, v_vbn) and the test currents into out and vbn. Only the bias
    node takes the run with a current into vbn. That current also moves the
    tail, which the form leaves out, and fitted into out it would pull Cb and
    the load low and c_gd6 to zero, with Ca, Rz and gm1 after them.
    """
    def stacked(columns, targets, bias_run=False):
        rows, target = [], []
        for voltages, currents in runs:
            if not bias_run and np.any(currents["vbn"]):
                continue
            rows += list(np.column_stack(columns(*voltages)))
            target += list(targets(*voltages, currents))
        return _linear_fit(rows, target)

    # vbn: g_bias vn + s c_bias vn + s c_gd7 (vn - vo) = i_vbn
    g_bias, c_bias, c_gd7 = stacked(
        lambda vd, v1, va, vb, vo, vn: [vn, s * vn, s * (vn - vo)],
        lambda vd, v1, va, vb, vo, vn, currents: currents["vbn"],
        bias_run=True,
    )
    # out: gm6 v1 + g_out vo + s c_load vo + s cb (vo - vb) + s c_gd6 (vo - v1) + gm7 vn
    #      = i_out - s c_gd7 (vo - vn)
    gm6, g_out, c_load, cb, c_gd6, gm7 = stacked(
        lambda vd, v1, va, vb, vo, vn: [v1, vo, s * vo, s * (vo - vb), s * (vo - v1), vn],
        lambda vd, v1, va, vb, vo, vn, currents: currents["out"] - s * c_gd7 * (vo - vn),
    )
    # b: g_z (vb - va) + s c_b vb = -s cb (vb - vo)
    g_z, c_b = stacked(
        lambda vd, v1, va, vb, vo, vn: [vb - va, s * vb],
        lambda vd, v1, va, vb, vo, vn, currents: -s * cb * (vb - vo),
    )
    # a: s ca (va - v1) + g_b va + s c_a va = -g_z (va - vb)
    ca, g_b, c_a = stacked(
        lambda vd, v1, va, vb, vo, vn: [s * (va - v1), va, s * va],
        lambda vd, v1, va, vb, vo, vn, currents: -g_z * (va - vb),
    )
    # out1: gm1 vd + g_out1 v1 + s c_out1 v1 = -s ca (v1 - va) - s c_gd6 (v1 - vo)
    # The mirror's lag is left to the search.
    gm1, g_out1, c_out1 = stacked(
        lambda vd, v1, va, vb, vo, vn: [vd, v1, s * v1],
        lambda vd, v1, va, vb, vo, vn, currents: -s * ca * (v1 - va) - s * c_gd6 * (v1 - vo),
    )
    values = dict(
        mirror_tau=1.0 / (2.0 * math.pi * MIRROR_START_HZ),
        gm1=gm1, r_out1=1.0 / g_out1, c_out1=c_out1, ca=ca, c_a=c_a, rb=1.0 / g_b,
        rz=1.0 / g_z, c_b=c_b, cb=cb, gm6=gm6, c_gd6=c_gd6, r_out=1.0 / g_out,
        c_load=c_load, gm7=gm7, c_gd7=c_gd7, r_bias=1.0 / g_bias, c_bias=c_bias,
    )
    # The search runs on a log scale, where a bounded zero would stall it.
    for name in ("c_out1", "c_a", "c_b", "c_gd6", "c_gd7"):
        values[name] = max(values[name], 1e-15)
    for name, value in values.items():
        if not value > 0.0 or not math.isfinite(value):
            raise ValueError(f"the first guess of {name} is {value}: the runs do not fit the form")
    return values


def opamp_from_runs(frequency, runs):
    """Two-stage parameters from the node voltages of open-loop AC runs.

    Each run is (voltages, currents): voltages holds v_diff, v_out1, v_a, v_b,
    v_out and v_vbn at each frequency, and currents the test currents into out
    and vbn (keys "out" and "vbn"). The node voltages of the form are fitted to
    every run at once, as log-magnitude and phase, from a first guess that
    takes the nodes one at a time. A run with a current into vbn is compared at
    vbn alone, and out in the run without test currents weighs OPEN_LOOP_WEIGHT.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    runs = [
        (
            np.asarray(voltages, dtype=complex),
            {node: np.full(s.shape, value, dtype=complex) for node, value in currents.items()},
        )
        for voltages, currents in runs
    ]
    start = _starting_point(s, runs)

    free = [name for name in PARAMETERS if name not in HELD]

    def parameters(logarithms):
        values = dict(start)
        values.update(zip(free, np.exp(logarithms)))
        return values

    def residual(logarithms):
        opamp = OpAmp(**parameters(logarithms))
        errors = []
        for voltages, currents in runs:
            fitted = _node_voltages(opamp, frequency, voltages[0], currents)
            error = np.log(fitted / voltages[1:].T)
            if np.any(currents["vbn"]):
                # only the bias node itself, since the form has no tail
                error = error[:, OPAMP_NODES.index("vbn")]
            elif not np.any(currents["out"]):
                error[:, OPAMP_NODES.index("out")] *= OPEN_LOOP_WEIGHT
            errors.append(error.ravel())
        errors = np.concatenate(errors)
        return np.concatenate([errors.real, errors.imag])

    result = optimize.least_squares(
        residual, np.log([start[name] for name in free]), method="lm", max_nfev=4000
    )
    if not result.success:
        raise ValueError(f"the two-stage fit did not converge: {result.message}")
    return OpAmp(**parameters(result.x))


def with_input(opamp, frequency, admittance, offset, noise_frequency, noise_density):
    """The op-amp with its follower input loading, offset and input noise added."""
    omega = 2.0 * math.pi * frequency
    return replace(
        opamp,
        g_input=max(admittance.real, 0.0),
        c_input=admittance.imag / omega,
        offset=offset,
        noise_frequency=np.asarray(noise_frequency, dtype=float),
        noise_density=np.asarray(noise_density, dtype=float),
    )
