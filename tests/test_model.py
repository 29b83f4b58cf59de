import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from sakbb import model
from sakbb.measure import f3db_hz

CORNER = 2e6
RESISTANCE = 10e3
SOURCE = 1e3
TONE = 200e3
AMPLITUDE = 0.15

# Every relative check sets abs=0, because the default floor of pytest.approx
# (1e-12) would pass any capacitance in this file.

# Closed forms are swept on this grid, fine enough that interpolation stays below 1e-5.
FINE = np.logspace(4, 8, 8001)


def butterworth_network(
    source=SOURCE, r1=RESISTANCE - SOURCE, r2=RESISTANCE, c_in=1e-18, c_mid=1e-18
):
    """Unity-gain Butterworth at CORNER: source + r1 = r2, c1 = 2 c_inp."""
    capacitance = 1.0 / (2.0 * math.pi * CORNER * RESISTANCE * math.sqrt(2.0))
    return model.Network(
        source=source, r1=r1, r2=r2, c1=2.0 * capacitance, c_in=c_in, c_mid=c_mid,
        c_inp=capacitance,
    )


def fast_opamp(unity_gain_hz, **changes):
    """Two-stage op-amp that is close to wt/s from well below the corner to far above it.

    Rz is 1/gm6 to cancel the Miller zero, and the node and bias capacitances
    are a femtofarad against a 1 pF Cc, so the second pole sits near 80 THz.
    """
    ca, cb = 1.5e-12, 3e-12
    cc = ca * cb / (ca + cb)
    values = dict(
        gm1=2.0 * math.pi * unity_gain_hz * cc, r_out1=1e9, c_out1=1e-15,
        ca=ca, c_a=1e-15, rb=1e12, rz=1.0, c_b=1e-15, cb=cb,
        gm6=1.0, c_gd6=1e-18, r_out=1e6, c_load=1e-15,
        gm7=1e-6, c_gd7=1e-18, r_bias=1e3, c_bias=1e-15,
    )
    values.update(changes)
    return model.OpAmp(**values)


def ideal_opamp(**changes):
    return fast_opamp(10e9, **changes)


# Plausible two-stage values, every one distinct so that a swapped pair shows
TYPICAL = dict(
    gm1=0.31e-3, r_out1=220e3, c_out1=55e-15, ca=1.3e-12, c_a=35e-15, rb=480e3,
    rz=1.9e3, c_b=42e-15, cb=0.85e-12, gm6=3.2e-3, c_gd6=22e-15, r_out=18e3,
    c_load=0.45e-12, gm7=2.1e-3, c_gd7=12e-15, r_bias=5.5e3, c_bias=0.31e-12,
    mirror_tau=1.0 / (2.0 * math.pi * 140e6),
)


def typical_opamp(**changes):
    return model.OpAmp(**dict(TYPICAL, **changes))


def sallen_key_closed_form(frequency, network, unity_gain_hz=None):
    """H(jf) of the unity-gain Sallen-Key, ideal or with an op-amp of A(s) = wt/s."""
    s = 2j * math.pi * frequency
    ra = network.source + network.r1
    r2, c1, c2 = network.r2, network.c1, network.c_inp
    ideal = 1.0 + s * (ra + r2) * c2 + s**2 * ra * r2 * c1 * c2
    if unity_gain_hz is None:
        return 1.0 / ideal
    loop = 1.0 + s * (ra * c1 + (ra + r2) * c2) + s**2 * ra * r2 * c1 * c2
    return 1.0 / (ideal + s / (2.0 * math.pi * unity_gain_hz) * loop)


def thermal_density_squared(resistance, temperature_c):
    return 4.0 * 1.380649e-23 * (temperature_c + 273.15) * resistance


# Ideal op-amp

def test_ideal_opamp_gives_the_butterworth_corner():
    network = butterworth_network()
    expected = 1.0 / (2.0 * math.pi * RESISTANCE * math.sqrt(network.c1 * network.c_inp))
    assert expected == pytest.approx(CORNER, rel=1e-12, abs=0)
    corner = model.filter_f3db_hz(network, ideal_opamp())
    assert corner == pytest.approx(expected, rel=1e-3, abs=0)


def test_ideal_opamp_gives_unity_dc_gain():
    network = butterworth_network()
    opamp = ideal_opamp()
    response = model.filter_response(network, opamp, np.array([1.0, 10.0]))
    assert np.allclose(response, 1.0, rtol=0, atol=1e-4)
    assert abs(model.gain_error(network, opamp)) < 1e-4


def test_halving_the_capacitors_doubles_the_corner():
    network = butterworth_network()
    halved = replace(network, c1=network.c1 / 2.0, c_inp=network.c_inp / 2.0)
    corner = model.filter_f3db_hz(halved, ideal_opamp())
    assert corner == pytest.approx(2.0 * CORNER, rel=1e-3, abs=0)


@pytest.mark.parametrize("r1, r2", [(3e3, 16e3), (16e3, 3e3)])
def test_corner_of_an_unequal_network_matches_the_closed_form(r1, r2):
    network = butterworth_network(r1=r1, r2=r2)
    network = replace(network, c1=7.3e-12, c_inp=2.9e-12)
    expected = f3db_hz(FINE, sallen_key_closed_form(FINE, network))
    corner = model.filter_f3db_hz(network, ideal_opamp(), FINE)
    assert corner == pytest.approx(expected, rel=1e-3, abs=0)


def sallen_key_with_node_capacitances(frequency, network, c_input=0.0):
    """H(jf) of the unity-gain Sallen-Key with an ideal follower, c_in and c_mid included.

    With out at 1 V the nodes follow one by one from inp back to the source.
    """
    s = 2j * math.pi * frequency
    v_mid = 1.0 + s * network.r2 * (network.c_inp + c_input)
    v_in = v_mid + network.r1 * (
        s * network.c_mid * v_mid + s * network.c1 * (v_mid - 1.0) + (v_mid - 1.0) / network.r2
    )
    source = v_in + network.source * (s * network.c_in * v_in + (v_in - v_mid) / network.r1)
    return 1.0 / source


def test_node_capacitances_match_the_closed_form():
    # A 3 kOhm source lets c_in move the corner by 2 %, and c_mid moves it by 8 %.
    network = butterworth_network(source=3e3, r1=7e3, c_in=2e-12, c_mid=1e-12)
    opamp = model.ideal_opamp(typical_opamp(c_input=80e-15), unity_gain_hz=1e12)
    frequency = np.array([10e3, 1e6, 2e6, 5e6, 20e6])
    expected = sallen_key_with_node_capacitances(frequency, network, 80e-15)
    response = model.filter_response(network, opamp, frequency)
    assert np.allclose(response, expected, rtol=1e-4, atol=0)

    corner = f3db_hz(FINE, sallen_key_with_node_capacitances(FINE, network, 80e-15))
    assert model.filter_f3db_hz(network, opamp, FINE) == pytest.approx(corner, rel=1e-4, abs=0)
    for name in ("c_in", "c_mid"):
        doubled = replace(network, **{name: 2.0 * getattr(network, name)})
        moved = f3db_hz(FINE, sallen_key_with_node_capacitances(FINE, doubled, 80e-15))
        assert abs(moved / corner - 1.0) > 0.01, name


# Gain error

def test_gain_error_of_a_finite_gain_follower():
    network = butterworth_network()
    opamp = typical_opamp()
    expected = 1.0 / (1.0 + opamp.dc_gain)
    assert model.gain_error(network, opamp) == pytest.approx(expected, rel=1e-6, abs=0)


def test_gain_error_adds_the_input_conductance_divider():
    network = butterworth_network(source=1e3, r1=9e3, r2=10e3)
    opamp = typical_opamp(g_input=2e-6)
    follower = opamp.dc_gain / (1.0 + opamp.dc_gain)
    expected = 1.0 - follower / (1.0 + 2e-6 * 20e3)
    assert model.gain_error(network, opamp) == pytest.approx(expected, rel=1e-6, abs=0)


# Ideal op-amp of the model

def test_the_ideal_opamp_keeps_the_input_loading_and_offset():
    loaded = typical_opamp(g_input=3e-9, c_input=70e-15, offset=1.2e-3)
    ideal = model.ideal_opamp(loaded)
    assert (ideal.g_input, ideal.c_input, ideal.offset) == (3e-9, 70e-15, 1.2e-3)
    assert ideal.gbw == pytest.approx(10e9, rel=1e-12, abs=0)
    assert ideal.mirror_tau == 0.0
    network = butterworth_network()
    assert abs(model.gain_error(network, replace(ideal, g_input=0.0))) < 1e-9


# Stage 1 mirror

def test_the_mirror_delays_half_of_gm1():
    slow = typical_opamp()
    plain = typical_opamp(mirror_tau=0.0)
    frequency = np.logspace(3, 9, 25)
    lag = 1.0 / (1.0 + 2j * math.pi * frequency * slow.mirror_tau)
    expected = model.open_loop_gain(plain, frequency) * (1.0 + lag) / 2.0
    assert np.allclose(model.open_loop_gain(slow, frequency), expected, rtol=1e-9, atol=0)


def test_a_fast_mirror_leaves_the_filter_and_its_noise_as_they_were():
    network = butterworth_network(c_in=0.2e-12, c_mid=0.3e-12)
    plain = white(typical_opamp(mirror_tau=0.0), 20e-9)
    fast = replace(plain, mirror_tau=1e-18)
    frequency = np.logspace(4, 8, 17)
    assert np.allclose(
        model.filter_response(network, fast, frequency),
        model.filter_response(network, plain, frequency),
        rtol=1e-6, atol=0,
    )
    assert np.allclose(
        model.output_noise_density(network, fast, frequency, 27.0),
        model.output_noise_density(network, plain, frequency, 27.0),
        rtol=1e-6, atol=0,
    )


# Input loading of the follower

def test_input_capacitance_adds_to_c_inp():
    network = butterworth_network()
    loading = 0.8e-12
    loaded = replace(network, c_inp=network.c_inp - loading)
    frequency = np.array([100e3, 2e6, 20e6])
    expected = model.filter_response(network, ideal_opamp(), frequency)
    response = model.filter_response(loaded, ideal_opamp(c_input=loading), frequency)
    assert np.allclose(response, expected, rtol=1e-9, atol=0)


def test_input_conductance_divides_the_dc_gain():
    network = butterworth_network(source=1e3, r1=9e3, r2=10e3)
    response = model.filter_response(network, ideal_opamp(g_input=1e-6), np.array([1.0]))[0]
    assert abs(response) == pytest.approx(1.0 / (1.0 + 1e-6 * 20e3), rel=1e-6, abs=0)


def test_with_input_takes_the_admittance_apart():
    frequency = 2e6
    admittance = 3e-9 + 2j * math.pi * frequency * 60e-15
    opamp = model.with_input(
        ideal_opamp(), frequency, admittance, -1.5e-3, [1e3, 1e6], [80e-9, 9e-9]
    )
    assert opamp.g_input == pytest.approx(3e-9, rel=1e-9, abs=0)
    assert opamp.c_input == pytest.approx(60e-15, rel=1e-9, abs=0)
    assert opamp.offset == -1.5e-3
    assert np.allclose(opamp.input_noise(np.array([1e3, 1e6])), [80e-9, 9e-9], rtol=1e-9, atol=0)

    # A slightly negative conductance from the run must not reach the model.
    leaky = -admittance.real + 1j * admittance.imag
    opamp = model.with_input(ideal_opamp(), frequency, leaky, 0.0, [1e3], [1e-9])
    assert opamp.g_input == 0.0
    assert opamp.c_input == pytest.approx(60e-15, rel=1e-9, abs=0)


# Finite gain-bandwidth

@pytest.mark.parametrize("unity_gain_hz", [15e6, 20e6, 40e6])
def test_finite_gbw_matches_the_closed_form(unity_gain_hz):
    network = butterworth_network()
    opamp = fast_opamp(unity_gain_hz)
    assert opamp.gbw == pytest.approx(unity_gain_hz, rel=1e-12, abs=0)

    expected = f3db_hz(FINE, sallen_key_closed_form(FINE, network, unity_gain_hz))
    ideal = f3db_hz(FINE, sallen_key_closed_form(FINE, network))
    # The finite-GBW shift must be well clear of the tolerance for the test to mean anything.
    assert (ideal - expected) / ideal > 3e-3
    assert model.filter_f3db_hz(network, opamp, FINE) == pytest.approx(expected, rel=1e-3, abs=0)


def test_finite_gbw_lowers_the_corner_by_twice_the_squared_ratio():
    # For Q = 1/sqrt(2) the term linear in f0/ft cancels at the corner, which
    # moves by -2 (f0/ft)^2 instead. The next order trims that by about 1.5 f0/ft,
    # hence the 10% tolerance at f0/ft of 1/40 and 1/80.
    network = butterworth_network()
    ideal = model.filter_f3db_hz(network, ideal_opamp(), FINE)
    assert ideal == pytest.approx(CORNER, rel=1e-4, abs=0)
    shifts = []
    for unity_gain_hz in (80e6, 160e6):
        corner = model.filter_f3db_hz(network, fast_opamp(unity_gain_hz), FINE)
        shift = (corner - ideal) / ideal
        ratio = CORNER / unity_gain_hz
        assert shift == pytest.approx(-2.0 * ratio**2, rel=0.1, abs=0)
        shifts.append(shift)
    assert shifts[0] / shifts[1] == pytest.approx(4.0, rel=0.1, abs=0)


# Open-loop gain

def test_open_loop_dc_gain_is_the_product_of_the_stages():
    opamp = typical_opamp()
    expected = TYPICAL["gm1"] * TYPICAL["r_out1"] * TYPICAL["gm6"] * TYPICAL["r_out"]
    assert opamp.dc_gain == pytest.approx(expected, rel=1e-12, abs=0)
    gain = model.open_loop_gain(opamp, np.array([1e-3]))[0]
    assert gain.real == pytest.approx(expected, rel=1e-6, abs=0)
    assert abs(gain.imag) < 1e-6 * expected


@pytest.mark.parametrize("ca, cb", [(3e-12, 1.5e-12), (1.5e-12, 3e-12)])
def test_open_loop_gain_falls_as_gm1_over_omega_cc(ca, cb):
    # Cc is 1 pF in both orders and gm1 puts the unity-gain frequency at 10 MHz.
    # At 1 MHz the first pole (2 Hz) and the second (above 1 GHz) are far away.
    opamp = model.OpAmp(
        gm1=2.0 * math.pi * 10e6 * 1e-12, r_out1=1e8, c_out1=0.1e-12,
        ca=ca, c_a=10e-15, rb=1e9, rz=100.0, c_b=10e-15, cb=cb,
        gm6=10e-3, c_gd6=1e-15, r_out=1e5, c_load=1e-12,
        gm7=1e-6, c_gd7=1e-18, r_bias=1e3, c_bias=1e-15,
    )
    assert opamp.cc == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert opamp.gbw == pytest.approx(10e6, rel=1e-12, abs=0)
    gain = model.open_loop_gain(opamp, np.array([1e6]))[0]
    assert abs(gain) == pytest.approx(10.0, rel=0.02, abs=0)
    assert math.degrees(np.angle(gain)) == pytest.approx(-90.0, abs=3.0)


# Parameter recovery

def synthetic_runs(opamp, frequency):
    """Drive, load and bias runs of the op-amp alone, as fit_opamp hands them over."""
    circuit = model.opamp_circuit(opamp)
    order = ["drive"] + list(model.OPAMP_NODES)
    columns = [circuit.nodes[name] for name in order]
    quiet = {"out": 0.0, "vbn": 0.0}
    runs = []
    drives = (("drive", quiet), ("out", dict(quiet, out=1.0)), ("vbn", dict(quiet, vbn=1.0)))
    for node, currents in drives:
        voltages = circuit.solve(frequency, circuit.vector(node))
        runs.append((list(voltages[:, columns].T), currents))
    return runs


def test_synthetic_runs_carry_their_own_drive():
    frequency = np.logspace(3, 8, 11)
    (drive, _), (load, _), (bias, _) = synthetic_runs(typical_opamp(), frequency)
    assert np.allclose(drive[0], 1.0)
    assert np.allclose(load[0], 0.0) and np.allclose(bias[0], 0.0)
    # A current into out sees about r_out at low frequency, with stage 1 idle.
    assert load[4][0].real == pytest.approx(TYPICAL["r_out"], rel=0.05, abs=0)


def test_opamp_from_runs_recovers_every_parameter():
    frequency = np.logspace(3, math.log10(200e6), 61)
    opamp = typical_opamp()
    fitted = model.opamp_from_runs(frequency, synthetic_runs(opamp, frequency))
    for name in model.PARAMETERS:
        assert getattr(fitted, name) == pytest.approx(getattr(opamp, name), rel=1e-3, abs=0), name


def test_opamp_from_runs_refines_capacitances_below_the_first_guess_floor():
    # The first guess lifts these to 1 fF for the log-scale search, so only the
    # search itself can bring them back to their true values.
    frequency = np.logspace(3, math.log10(200e6), 61)
    small = dict(c_out1=0.8e-15, c_a=0.4e-15, c_b=0.7e-15, c_gd6=0.6e-15, c_gd7=0.3e-15)
    opamp = typical_opamp(**small)
    fitted = model.opamp_from_runs(frequency, synthetic_runs(opamp, frequency))
    for name in model.PARAMETERS:
        assert getattr(fitted, name) == pytest.approx(getattr(opamp, name), rel=1e-3, abs=0), name


def test_opamp_from_runs_needs_the_test_current_runs():
    frequency = np.logspace(3, 8, 41)
    drive = synthetic_runs(typical_opamp(), frequency)[:1]
    with pytest.raises(ValueError):
        model.opamp_from_runs(frequency, drive)


def test_opamp_from_runs_refuses_a_node_that_never_moves():
    frequency = np.logspace(3, 8, 41)
    runs = synthetic_runs(typical_opamp(), frequency)
    for voltages, _ in runs:
        voltages[5] = np.zeros_like(voltages[5])
    with pytest.raises(ValueError):
        model.opamp_from_runs(frequency, runs)


# Network from admittances

def port_runs(network, frequency):
    """Port currents and v_mid of the lumped network with one port at 1 V, the others at 0."""
    omega = 2.0 * math.pi * frequency
    g1, g2 = 1.0 / network.r1, 1.0 / network.r2
    total = g1 + g2 + 1j * omega * (network.c1 + network.c_mid)

    v_mid = g1 / total
    drive_in = (
        g1 * (1.0 - v_mid) + 1j * omega * network.c_in,
        -g2 * v_mid,
        -1j * omega * network.c1 * v_mid,
        v_mid,
    )

    v_mid = g2 / total
    drive_inp = (
        -g1 * v_mid,
        g2 * (1.0 - v_mid) + 1j * omega * network.c_inp,
        -1j * omega * network.c1 * v_mid,
        v_mid,
    )
    return drive_in, drive_inp


@pytest.mark.parametrize(
    "r1, r2, c_in, c_mid",
    [(8.2e3, 10.5e3, 0.21e-12, 0.37e-12), (10.5e3, 8.2e3, 0.37e-12, 0.21e-12)],
)
def test_network_from_admittances_returns_every_element(r1, r2, c_in, c_mid):
    network = model.Network(
        source=SOURCE, r1=r1, r2=r2, c1=9.1e-12, c_in=c_in, c_mid=c_mid, c_inp=4.3e-12
    )
    drive_in, drive_inp = port_runs(network, CORNER)
    fitted = model.network_from_admittances(CORNER, drive_in, drive_inp, SOURCE)
    for name in ("source", "r1", "r2", "c1", "c_in", "c_mid", "c_inp"):
        assert getattr(fitted, name) == pytest.approx(getattr(network, name), rel=1e-9, abs=0), name
    assert fitted.c2 == pytest.approx(network.c_inp, rel=1e-9, abs=0)


def port_runs_with_pole(network, frequency):
    """Port currents, v_mid and v_pole with one port at 1 V, the others at 0, by nodal solve."""
    s = 2j * math.pi * frequency
    ga, gb, g2 = 1.0 / network.r1_pole, 1.0 / (network.r1 - network.r1_pole), 1.0 / network.r2
    inner = np.array([
        [ga + gb + s * network.c_pole, -gb],
        [-gb, gb + g2 + s * (network.c1 + network.c_mid)],
    ])
    runs = []
    for v_in, v_inp in ((1.0, 0.0), (0.0, 1.0)):
        v_pole, v_mid = np.linalg.solve(inner, np.array([ga * v_in, g2 * v_inp]))
        runs.append((
            ga * (v_in - v_pole) + s * network.c_in * v_in,
            g2 * (v_inp - v_mid) + s * network.c_inp * v_inp,
            -s * network.c1 * v_mid,
            v_mid,
            v_pole,
        ))
    return runs


@pytest.mark.parametrize(
    "r1_pole, c_pole, c_mid",
    [(2.9e3, 0.72e-12, 0.37e-12), (6.1e3, 0.37e-12, 0.72e-12)],
)
def test_network_from_admittances_returns_the_pole(r1_pole, c_pole, c_mid):
    network = model.Network(
        source=SOURCE, r1=9.3e3, r2=10.5e3, c1=9.1e-12, c_in=0.21e-12, c_mid=c_mid, c_inp=4.3e-12,
        r1_pole=r1_pole, c_pole=c_pole,
    )
    drive_in, drive_inp = port_runs_with_pole(network, CORNER)
    fitted = model.network_from_admittances(CORNER, drive_in, drive_inp, SOURCE)
    for name in ("source", "r1", "r2", "c1", "c_in", "c_mid", "c_inp", "r1_pole", "c_pole"):
        assert getattr(fitted, name) == pytest.approx(getattr(network, name), rel=1e-9, abs=0), name


def test_an_empty_pole_leaves_the_filter_as_it_was():
    plain = butterworth_network()
    split = replace(plain, r1_pole=0.3 * plain.r1, c_pole=1e-21)
    frequency = np.logspace(4, 8, 41)
    opamp = typical_opamp()
    assert np.allclose(
        model.filter_response(split, opamp, frequency), model.filter_response(plain, opamp, frequency),
        rtol=1e-6, atol=0,
    )
    assert model.integrated_noise(split, opamp, 27.0) == pytest.approx(
        model.integrated_noise(plain, opamp, 27.0), rel=1e-6, abs=0
    )


def test_the_pole_rolls_off_as_its_rc():
    """Far above the corner an ideal follower passes in only through the pole and C1 to out."""
    plain = butterworth_network()
    pole = replace(plain, r1_pole=0.3 * plain.r1, c_pole=10e-12)
    opamp = ideal_opamp()
    frequency = np.array([200e6, 400e6])
    with_pole = np.abs(model.filter_response(pole, opamp, frequency))
    without = np.abs(model.filter_response(plain, opamp, frequency))
    # one more pole: the ratio halves for each doubling of frequency
    ratio = with_pole / without
    assert ratio[1] / ratio[0] == pytest.approx(0.5, rel=0.05, abs=0)
    assert ratio[0] < 0.2


# Noise

def noiseless(opamp):
    return replace(opamp, noise_frequency=np.array([1.0, 1e12]), noise_density=np.zeros(2))


def white(opamp, density):
    return replace(opamp, noise_frequency=np.array([1.0, 1e12]), noise_density=np.full(2, density))


@pytest.mark.parametrize("temperature_c", [-40.0, 27.0, 125.0])
def test_resistor_noise_reaches_the_output_at_unit_gain(temperature_c):
    network = butterworth_network(source=1e3, r1=9e3, r2=10e3)
    opamp = noiseless(ideal_opamp())
    density = model.output_noise_density(network, opamp, np.array([1e3]), temperature_c)
    expected = math.sqrt(thermal_density_squared(20e3, temperature_c))
    assert density[0] == pytest.approx(expected, rel=1e-4, abs=0)


def test_noise_of_unequal_resistors_sums_each_once():
    # Swap the roles of the source and r2: the total and so the density must stay.
    first = butterworth_network(source=2e3, r1=8e3, r2=10e3)
    second = replace(first, source=10e3, r2=2e3)
    opamp = noiseless(ideal_opamp())
    for network in (first, second):
        density = model.output_noise_density(network, opamp, np.array([1e3]), 27.0)[0]
        expected = math.sqrt(thermal_density_squared(20e3, 27.0))
        assert density == pytest.approx(expected, rel=1e-4, abs=0)


def test_white_input_noise_reaches_the_output_at_unit_gain():
    en = 20e-9
    network = butterworth_network()
    opamp = white(ideal_opamp(), en)
    frequency = np.array([1e3, 10e3])
    total = RESISTANCE * 2.0
    resistors = thermal_density_squared(total, 27.0)
    density = model.output_noise_density(network, opamp, frequency, 27.0)
    assert np.allclose(density**2 - resistors, en**2, rtol=1e-3, atol=0)

    # Two temperatures differ by the resistors alone.
    cold = model.output_noise_density(network, opamp, frequency, -40.0)
    expected = thermal_density_squared(total, 125.0) - thermal_density_squared(total, -40.0)
    hot = model.output_noise_density(network, opamp, frequency, 125.0)
    assert np.allclose(hot**2 - cold**2, expected, rtol=1e-4, atol=0)


def test_input_noise_is_interpolated_on_log_axes():
    opamp = replace(
        ideal_opamp(), noise_frequency=np.array([1e3, 1e5]), noise_density=np.array([100e-9, 10e-9])
    )
    density = opamp.input_noise(np.array([1e3, 1e4, 1e5]))
    assert np.allclose(density, [100e-9, math.sqrt(1000.0) * 1e-9, 10e-9], rtol=1e-9, atol=0)


def test_far_above_the_corner_only_r2_and_the_opamp_are_heard():
    # C1 ties mid to out and the follower ties out to inp, so r2 ends up across
    # c_inp alone and its noise falls at first order from 1/(2 pi r2 c_inp).
    # The source and r1 fall at second order, and en passes at unit gain up to ft.
    network = butterworth_network()
    frequency = np.array([1e3, 200e6])
    low, high = model.output_noise_density(network, noiseless(ideal_opamp()), frequency, 27.0)
    r2_pole = 1.0 / (2.0 * math.pi * network.r2 * network.c_inp)
    assert high / low == pytest.approx(math.sqrt(0.5) * r2_pole / 200e6, rel=0.05, abs=0)

    en = 20e-9
    high = model.output_noise_density(network, white(ideal_opamp(), en), frequency, 27.0)[1]
    assert high == pytest.approx(en, rel=1e-3, abs=0)


# Distortion coefficients and SNDR

@pytest.mark.parametrize(
    "ratios",
    [(2e-3, 5e-4), (5e-4, 2e-3), (2e-3, 5e-4, 3e-4, 1e-4), (1e-4, 3e-4, 5e-4, 2e-3)],
)
def test_distortion_coefficients_give_the_asked_harmonics(ratios):
    amplitude = 0.15
    samples = 64
    phase = 2.0 * math.pi * np.arange(samples) / samples
    tone = amplitude * np.cos(phase)
    coefficients = model.distortion_coefficients(amplitude, ratios)
    assert len(coefficients) == len(ratios)
    distorted = tone + sum(a * tone**power for power, a in enumerate(coefficients, start=2))
    spectrum = np.abs(np.fft.rfft(distorted)) * 2.0 / samples
    for harmonic, ratio in enumerate(ratios, start=2):
        assert spectrum[harmonic] / amplitude == pytest.approx(ratio, rel=1e-9, abs=0), harmonic
    assert np.all(spectrum[len(ratios) + 2 :] < 1e-12)


def test_the_fourth_and_fifth_powers_trim_the_second_and_third():
    # y^4 also makes a second harmonic and y^5 a third, so a2 and a3 must make up for them.
    amplitude = 0.15
    alone = model.distortion_coefficients(amplitude, (2e-3, 8e-4))
    with_higher = model.distortion_coefficients(amplitude, (2e-3, 8e-4, 3e-4, 1e-4))
    a4, a5 = with_higher[2:]
    assert with_higher[0] == pytest.approx(alone[0] - a4 * amplitude**2, rel=1e-9, abs=0)
    assert with_higher[1] == pytest.approx(alone[1] - 1.25 * a5 * amplitude**2, rel=1e-9, abs=0)


def record_settings(opamp, **changes):
    settings = dict(
        network=butterworth_network(), opamp=opamp, temperature_c=27.0,
        tones=[(TONE, AMPLITUDE)], seed=1,
    )
    settings.update(changes)
    return settings


def output_amplitude(network, opamp):
    return AMPLITUDE * abs(model.filter_response(network, opamp, np.array([TONE]))[0])


@pytest.mark.parametrize("hd2, hd3", [(0.0, 1e-3), (3e-3, 0.0)], ids=["hd3", "hd2"])
def test_sndr_of_a_single_harmonic(hd2, hd3):
    network = butterworth_network()
    opamp = noiseless(ideal_opamp())
    distortion = model.distortion_coefficients(output_amplitude(network, opamp), (hd2, hd3))
    record = model.sndr(**record_settings(opamp), distortion=distortion, noise=False)
    assert record.sndr_db == pytest.approx(-20.0 * math.log10(max(hd2, hd3)), abs=0.1)


def test_sndr_of_white_noise_matches_the_output_density():
    network = butterworth_network()
    opamp = white(ideal_opamp(), 30e-9)
    record = model.sndr(**record_settings(opamp))

    resolution = model.SAMPLE_RATE / model.RECORD_SAMPLES
    frequency = np.arange(model.RECORD_SAMPLES // 2 + 1) * resolution
    channel = (frequency >= 10e3) & (frequency <= 2e6) & (frequency != TONE)
    density = model.output_noise_density(network, opamp, frequency[channel], 27.0)
    noise_power = float(np.sum(density**2)) * resolution
    signal_power = output_amplitude(network, opamp) ** 2 / 2.0
    assert record.sndr_db == pytest.approx(10.0 * math.log10(signal_power / noise_power), abs=0.3)


def test_sndr_noise_scales_with_the_input_noise():
    # Raise en until it dominates: 4x the density costs close to 12 dB.
    quiet = model.sndr(**record_settings(white(ideal_opamp(), 200e-9))).sndr_db
    loud = model.sndr(**record_settings(white(ideal_opamp(), 800e-9))).sndr_db
    assert quiet - loud == pytest.approx(20.0 * math.log10(4.0), abs=0.3)


def test_sndr_repeats_with_the_same_seed():
    opamp = white(ideal_opamp(), 30e-9)
    first = model.sndr(**record_settings(opamp, seed=7))
    again = model.sndr(**record_settings(opamp, seed=7))
    other = model.sndr(**record_settings(opamp, seed=8))
    assert first.sndr_db == again.sndr_db
    assert np.array_equal(first.output, again.output)
    assert other.sndr_db != first.sndr_db


def test_sndr_record_sits_at_the_common_mode_plus_the_offset():
    opamp = replace(noiseless(ideal_opamp()), offset=4e-3)
    distortion = model.distortion_coefficients(AMPLITUDE, (0.0, 1e-3))
    settings = record_settings(opamp)
    record = model.sndr(**settings, distortion=distortion, noise=False, common_mode=0.95)
    assert record.output.size == model.RECORD_SAMPLES
    assert record.time[1] == pytest.approx(1.0 / model.SAMPLE_RATE, rel=1e-12, abs=0)
    level = 0.95 * (1.0 - model.gain_error(settings["network"], opamp))
    assert level == pytest.approx(0.95, abs=1e-4)
    assert np.mean(record.output) == pytest.approx(level + 4e-3, abs=1e-9)


@pytest.mark.parametrize(
    "tones",
    [
        [(200.5e3, AMPLITUDE)],
        [(TONE, AMPLITUDE), (10e6 + 250.0, AMPLITUDE)],
        [(0.0, AMPLITUDE)],
        [(model.SAMPLE_RATE / 2.0, AMPLITUDE)],
        [(5e6, AMPLITUDE), (TONE, AMPLITUDE)],
    ],
    ids=["off bin", "blocker off bin", "dc", "nyquist", "outside channel"],
)
def test_sndr_refuses_a_bad_tone(tones):
    opamp = white(ideal_opamp(), 30e-9)
    with pytest.raises(ValueError):
        model.sndr(**record_settings(opamp, tones=tones))


def test_sndr_refuses_a_clean_record():
    with pytest.raises(ValueError):
        model.sndr(**record_settings(noiseless(ideal_opamp())), noise=False)


# Transfer function

def test_filter_system_agrees_with_filter_response():
    network = butterworth_network(c_in=0.2e-12, c_mid=0.3e-12)
    opamp = typical_opamp(c_input=50e-15, g_input=1e-9)
    frequency = np.array([10e3, 1e6, 2e6, 10e6, 50e6])
    system = model.filter_system(network, opamp)
    assert isinstance(system, signal.StateSpace)

    # C (sI - A)^-1 B + D, since freqresp would go through the polynomial form
    identity = np.eye(system.A.shape[0])
    expected = np.array([
        (system.C @ np.linalg.solve(2j * math.pi * f * identity - system.A, system.B) + system.D)[0, 0]
        for f in frequency
    ])
    response = model.filter_response(network, opamp, frequency)
    assert np.allclose(expected, response, rtol=1e-9, atol=0)
