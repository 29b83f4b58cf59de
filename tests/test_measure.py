import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sakbb.measure import (
    HALF_POWER_DB,
    PASSBAND_FLATNESS_DB,
    f3db_hz,
    harmonics_of,
    in_band_distortion_db,
    read_wrdata,
    thd_db,
    tone_gain_db,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FUNDAMENTAL = 200e3
BLOCKER = 10e6
NEAR_BLOCKER = 4e6
CHANNEL = (10e3, 2e6)
CORNER = 2e6


def coherent_time(frequency, periods, samples_per_period, start=0.0):
    """Sample times from start to start plus whole periods, both ends included, as ngspice linearize gives."""
    count = periods * samples_per_period
    return np.linspace(start, start + periods / frequency, count + 1)


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2.0 * math.pi * frequency * time + phase)


def distorted(time, amplitudes, offset=0.95):
    """A fundamental at FUNDAMENTAL with harmonic k of amplitude amplitudes[k - 1]."""
    values = np.full_like(time, offset)
    for order, amplitude in enumerate(amplitudes, start=1):
        values += tone(time, order * FUNDAMENTAL, amplitude, phase=0.37 * order)
    return values


def expected_thd(amplitudes):
    harmonic_power = sum(amplitude**2 for amplitude in amplitudes[1:])
    return 10.0 * math.log10(harmonic_power / amplitudes[0] ** 2)


def two_tones(passband_gain, stopband_gain):
    time = coherent_time(FUNDAMENTAL, 4, 400)
    vin = 0.95 + tone(time, FUNDAMENTAL, 0.15) + tone(time, BLOCKER, 0.15, phase=0.3)
    vout = (
        0.9
        + tone(time, FUNDAMENTAL, 0.15 * passband_gain, phase=-0.7)
        + tone(time, BLOCKER, 0.15 * stopband_gain, phase=0.3 - 2.9)
    )
    return time, vin, vout


def first_order(frequency, corner=CORNER):
    return 1.0 / (1.0 + 1j * frequency / corner)


def butterworth_second_order(frequency, corner=CORNER):
    ratio = frequency / corner
    return 1.0 / (1.0 - ratio**2 + 1j * math.sqrt(2.0) * ratio)


def sweep(points_per_decade=100, low=1e3, high=1e9):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), round(decades * points_per_decade) + 1)


def write_wrdata(path, *vectors):
    """Write vectors as ngspice wrdata does: per row, the scale and the value of each vector."""
    lines = []
    for row in zip(*vectors):
        lines.append("".join(f" {value: .8e}" for value in row) + " \n")
    path.write_text("".join(lines))
    return path


def run_measure(*arguments, cwd=ROOT, signoff_dir=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        part for part in (str(ROOT), environment.get("PYTHONPATH")) if part
    )
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "sakbb.measure", *map(str, arguments)],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    assert len(values) == len(lines)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert not re.search(r"^\s*\w+\s*=", result.stdout, re.MULTILINE), result.stdout
    assert result.stderr.strip()


# thd_db


def test_thd_of_known_second_and_third_harmonics():
    amplitudes = [0.15, 0.003, 0.0015]
    time = coherent_time(FUNDAMENTAL, 5, 200, start=3.7e-6)
    result = thd_db(time, distorted(time, amplitudes), FUNDAMENTAL)
    assert result == pytest.approx(expected_thd(amplitudes), abs=0.01)
    assert result == pytest.approx(-33.0103, abs=0.01)


@pytest.mark.parametrize("second, third", [(3e-3, 6e-4), (6e-4, 3e-3)])
def test_harmonics_of_gives_each_harmonic_in_its_place(second, third):
    time = coherent_time(FUNDAMENTAL, 2, 200)
    amplitude, ratios = harmonics_of(time, distorted(time, [0.15, second, third]), FUNDAMENTAL, 4)
    assert amplitude == pytest.approx(0.15, rel=1e-9)
    assert ratios == pytest.approx([second / 0.15, third / 0.15, 0.0], abs=1e-12)


def test_harmonics_of_refuses_a_record_off_its_periods():
    time = np.linspace(0.0, 1.5 / FUNDAMENTAL, 301)
    with pytest.raises(ValueError):
        harmonics_of(time, distorted(time, [0.15, 3e-3]), FUNDAMENTAL)


def test_thd_halving_a_harmonic_moves_it_by_six_db():
    time = coherent_time(FUNDAMENTAL, 3, 100)
    full = thd_db(time, distorted(time, [0.15, 0.0, 0.006]), FUNDAMENTAL)
    half = thd_db(time, distorted(time, [0.15, 0.0, 0.003]), FUNDAMENTAL)
    assert full - half == pytest.approx(20.0 * math.log10(2.0), abs=0.01)
    assert full == pytest.approx(20.0 * math.log10(0.006 / 0.15), abs=0.01)


def test_thd_sums_harmonics_two_to_the_given_order():
    time = coherent_time(FUNDAMENTAL, 2, 64)
    ninth = distorted(time, [0.15] + [0.0] * 7 + [0.0015])
    tenth = distorted(time, [0.15] + [0.0] * 8 + [0.0015])
    assert thd_db(time, ninth, FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)
    assert thd_db(time, tenth, FUNDAMENTAL) < -200.0
    assert thd_db(time, tenth, FUNDAMENTAL, harmonics=10) == pytest.approx(-40.0, abs=0.01)
    fourth = distorted(time, [0.15, 0.0, 0.0, 0.0015])
    assert thd_db(time, fourth, FUNDAMENTAL, harmonics=3) < -200.0


def test_thd_ignores_dc_and_the_closing_sample():
    amplitudes = [0.2, 0.002]
    time = coherent_time(FUNDAMENTAL, 1, 40)
    values = distorted(time, amplitudes, offset=50.0)
    assert thd_db(time, values, FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)


def test_thd_accepts_a_span_off_by_a_small_fraction_of_a_step():
    time = coherent_time(FUNDAMENTAL, 4, 100)
    step = time[1] - time[0]
    stretched = time[0] + (time - time[0]) * (1.0 + 0.001 * step / (time[-1] - time[0]))
    values = distorted(stretched, [0.15, 0.0015])
    assert thd_db(stretched, values, FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)


def test_thd_accepts_lists():
    time = coherent_time(FUNDAMENTAL, 1, 40)
    values = distorted(time, [0.15, 0.0015])
    assert thd_db(list(time), list(values), FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)


def thd_case(**changes):
    time = coherent_time(FUNDAMENTAL, 4, 50)
    values = distorted(time, [0.15, 0.0015, 0.0015])
    case = {"t": time, "v": values, "fundamental_hz": FUNDAMENTAL, "harmonics": 9}
    case.update(changes)
    return case


def with_value(array, index, value):
    array = np.array(array, dtype=float)
    array[index] = value
    return array


def swapped(array, first, second):
    array = np.array(array, dtype=float)
    array[[first, second]] = array[[second, first]]
    return array


GOOD_TIME = coherent_time(FUNDAMENTAL, 4, 50)
STEP = GOOD_TIME[1] - GOOD_TIME[0]

THD_FAILURES = {
    "empty": dict(t=np.array([]), v=np.array([])),
    "nan value": dict(v=with_value(thd_case()["v"], 17, math.nan)),
    "inf value": dict(v=with_value(thd_case()["v"], 17, math.inf)),
    "nan time": dict(t=with_value(GOOD_TIME, 17, math.nan)),
    "text value": dict(v=np.array(["x"] * GOOD_TIME.size)),
    "lengths differ": dict(v=thd_case()["v"][:-1]),
    "flat": dict(v=np.full(GOOD_TIME.size, 0.95)),
    "zero": dict(v=np.zeros(GOOD_TIME.size)),
    "no fundamental": dict(v=0.95 + tone(GOOD_TIME, 3 * FUNDAMENTAL, 0.1)),
    "too few samples": dict(t=GOOD_TIME[:3], v=thd_case()["v"][:3]),
    "shorter than a period": dict(t=GOOD_TIME[:30], v=thd_case()["v"][:30]),
    "half a period more": dict(fundamental_hz=FUNDAMENTAL * 4.5 / 4.0),
    "a third of a step more": dict(
        t=GOOD_TIME[0] + (GOOD_TIME - GOOD_TIME[0]) * (1.0 + 0.3 * STEP / (GOOD_TIME[-1] - GOOD_TIME[0]))
    ),
    "no closing sample": dict(t=GOOD_TIME[:-1], v=thd_case()["v"][:-1]),
    "non-uniform": dict(t=with_value(GOOD_TIME, 40, GOOD_TIME[40] + 0.1 * STEP)),
    "non-monotonic": dict(t=swapped(GOOD_TIME, 40, 41)),
    "repeated time": dict(t=with_value(GOOD_TIME, 41, GOOD_TIME[40])),
    "decreasing time": dict(t=GOOD_TIME[::-1].copy()),
    "harmonic above nyquist": dict(
        t=coherent_time(FUNDAMENTAL, 4, 16),
        v=distorted(coherent_time(FUNDAMENTAL, 4, 16), [0.15, 0.0015]),
    ),
    "harmonic at nyquist": dict(
        t=coherent_time(FUNDAMENTAL, 4, 18),
        v=distorted(coherent_time(FUNDAMENTAL, 4, 18), [0.15, 0.0015]),
    ),
    "zero fundamental": dict(fundamental_hz=0.0),
    "negative fundamental": dict(fundamental_hz=-FUNDAMENTAL),
    "nan fundamental": dict(fundamental_hz=math.nan),
    "one harmonic": dict(harmonics=1),
    "fractional harmonics": dict(harmonics=2.5),
    "boolean harmonics": dict(harmonics=True),
    "two-dimensional": dict(t=GOOD_TIME.reshape(1, -1), v=thd_case()["v"].reshape(1, -1)),
    "fundamental not the dominant tone": dict(fundamental_hz=2.0 * FUNDAMENTAL),
}


@pytest.mark.parametrize("name", sorted(THD_FAILURES))
def test_thd_rejects_bad_input(name):
    with pytest.raises(ValueError):
        thd_db(**thd_case(**THD_FAILURES[name]))


def test_thd_nyquist_limit_follows_the_highest_harmonic():
    time = coherent_time(FUNDAMENTAL, 4, 20)
    values = distorted(time, [0.15, 0.0015])
    assert thd_db(time, values, FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)
    time = coherent_time(FUNDAMENTAL, 4, 16)
    values = distorted(time, [0.15, 0.0015])
    assert thd_db(time, values, FUNDAMENTAL, harmonics=7) == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(ValueError, match="Nyquist"):
        thd_db(time, values, FUNDAMENTAL, harmonics=8)


def test_thd_messages_name_the_fault():
    with pytest.raises(ValueError, match="not a whole number"):
        thd_db(**thd_case(**THD_FAILURES["half a period more"]))
    with pytest.raises(ValueError, match="uniformly"):
        thd_db(**thd_case(**THD_FAILURES["non-uniform"]))
    with pytest.raises(ValueError, match="increasing"):
        thd_db(**thd_case(**THD_FAILURES["non-monotonic"]))
    with pytest.raises(ValueError, match="flat"):
        thd_db(**thd_case(**THD_FAILURES["flat"]))
    with pytest.raises(ValueError, match="no tone"):
        thd_db(**thd_case(**THD_FAILURES["no fundamental"]))
    with pytest.raises(ValueError, match="non-finite"):
        thd_db(**thd_case(**THD_FAILURES["nan value"]))


def test_thd_refuses_a_fundamental_that_is_not_the_dominant_tone():
    time = coherent_time(FUNDAMENTAL, 4, 50)
    values = distorted(time, [0.15, 0.003])
    with pytest.raises(ValueError, match=r"larger tone at 200000 Hz .* fundamental 400000 Hz"):
        thd_db(time, values, 2.0 * FUNDAMENTAL)


def test_thd_refuses_a_larger_tone_between_harmonics():
    time = coherent_time(FUNDAMENTAL, 4, 50)
    values = distorted(time, [0.1, 0.001]) + tone(time, 1.5 * FUNDAMENTAL, 0.12)
    with pytest.raises(ValueError, match="larger tone at 300000 Hz"):
        thd_db(time, values, FUNDAMENTAL)


def test_thd_with_a_harmonic_just_below_or_above_the_fundamental():
    time = coherent_time(FUNDAMENTAL, 4, 50)
    values = distorted(time, [0.15, 0.149])
    assert thd_db(time, values, FUNDAMENTAL) == pytest.approx(
        20.0 * math.log10(0.149 / 0.15), abs=0.001
    )
    with pytest.raises(ValueError, match="larger tone at 400000 Hz"):
        thd_db(time, distorted(time, [0.15, 0.151]), FUNDAMENTAL)


def test_thd_takes_a_tone_in_the_nyquist_bin_at_its_amplitude():
    # 20 samples a period put the Nyquist frequency at the tenth harmonic, which a cosine fills.
    time = coherent_time(FUNDAMENTAL, 4, 20)
    values = distorted(time, [0.15, 0.0015]) + tone(time, 10 * FUNDAMENTAL, 0.1, phase=math.pi / 2)
    assert thd_db(time, values, FUNDAMENTAL) == pytest.approx(-40.0, abs=0.01)
    values = distorted(time, [0.15, 0.0015]) + tone(time, 10 * FUNDAMENTAL, 0.2, phase=math.pi / 2)
    with pytest.raises(ValueError, match="larger tone at 2e\\+06 Hz"):
        thd_db(time, values, FUNDAMENTAL)


# tone_gain_db


def test_tone_gain_of_an_attenuated_and_shifted_tone():
    time, vin, vout = two_tones(0.97, 0.05)
    assert tone_gain_db(time, vin, vout, FUNDAMENTAL) == pytest.approx(
        20.0 * math.log10(0.97), abs=0.001
    )
    assert tone_gain_db(time, vin, vout, BLOCKER) == pytest.approx(
        20.0 * math.log10(0.05), abs=0.001
    )


def test_rejection_sign_in_both_orders():
    time, vin, vout = two_tones(0.97, 0.05)
    rejection = tone_gain_db(time, vin, vout, FUNDAMENTAL) - tone_gain_db(time, vin, vout, BLOCKER)
    assert rejection == pytest.approx(20.0 * math.log10(0.97 / 0.05), abs=0.001)
    assert rejection > 25.0
    time, vin, vout = two_tones(0.05, 0.97)
    rejection = tone_gain_db(time, vin, vout, FUNDAMENTAL) - tone_gain_db(time, vin, vout, BLOCKER)
    assert rejection == pytest.approx(-20.0 * math.log10(0.97 / 0.05), abs=0.001)


def test_tone_gain_swapping_input_and_output_negates_it():
    time, vin, vout = two_tones(0.5, 0.05)
    forward = tone_gain_db(time, vin, vout, FUNDAMENTAL)
    backward = tone_gain_db(time, vout, vin, FUNDAMENTAL)
    assert forward == pytest.approx(-6.0206, abs=0.001)
    assert backward == pytest.approx(-forward, abs=1e-9)


def test_tone_gain_above_unity():
    time, vin, vout = two_tones(2.0, 0.05)
    assert tone_gain_db(time, vin, vout, FUNDAMENTAL) == pytest.approx(6.0206, abs=0.001)


def tone_case(**changes):
    time, vin, vout = two_tones(0.97, 0.05)
    case = {"t": time, "vin": vin, "vout": vout, "frequency_hz": FUNDAMENTAL}
    case.update(changes)
    return case


TONE_TIME = tone_case()["t"]
TONE_STEP = TONE_TIME[1] - TONE_TIME[0]
SLOW_TIME = coherent_time(FUNDAMENTAL, 4, 10)

TONE_FAILURES = {
    "empty": dict(t=np.array([]), vin=np.array([]), vout=np.array([])),
    "nan output": dict(vout=with_value(tone_case()["vout"], 5, math.nan)),
    "inf input": dict(vin=with_value(tone_case()["vin"], 5, -math.inf)),
    "lengths differ": dict(vout=tone_case()["vout"][:-1]),
    "flat output": dict(vout=np.full(TONE_TIME.size, 0.9)),
    "zero output": dict(vout=np.zeros(TONE_TIME.size)),
    "flat input": dict(vin=np.full(TONE_TIME.size, 0.9)),
    "no input tone there": dict(frequency_hz=1e6),
    "too short": dict(t=TONE_TIME[:200], vin=tone_case()["vin"][:200], vout=tone_case()["vout"][:200]),
    "non-integer periods": dict(frequency_hz=210e3),
    "non-uniform": dict(t=with_value(TONE_TIME, 100, TONE_TIME[100] - 0.2 * TONE_STEP)),
    "non-monotonic": dict(t=swapped(TONE_TIME, 100, 101)),
    "at nyquist": dict(
        t=SLOW_TIME,
        vin=tone(SLOW_TIME, FUNDAMENTAL, 0.1) + tone(SLOW_TIME, 1e6, 0.1, phase=0.5),
        vout=tone(SLOW_TIME, FUNDAMENTAL, 0.1) + tone(SLOW_TIME, 1e6, 0.1, phase=0.5),
        frequency_hz=1e6,
    ),
    "zero frequency": dict(frequency_hz=0.0),
    "text frequency": dict(frequency_hz="fast"),
}


@pytest.mark.parametrize("name", sorted(TONE_FAILURES))
def test_tone_gain_rejects_bad_input(name):
    with pytest.raises(ValueError):
        tone_gain_db(**tone_case(**TONE_FAILURES[name]))


def test_tone_gain_below_nyquist_is_accepted():
    values = tone(SLOW_TIME, FUNDAMENTAL, 0.1) + tone(SLOW_TIME, 800e3, 0.1, phase=0.5)
    assert tone_gain_db(SLOW_TIME, values, 0.5 * values, 800e3) == pytest.approx(-6.0206, abs=0.001)


# in_band_distortion_db


def channel_record(products, offset=0.95, blocker=0.05, periods=2, samples_per_period=200):
    """The tone at FUNDAMENTAL beside a blocker at NEAR_BLOCKER, with tones at the given frequencies and amplitudes."""
    time = coherent_time(FUNDAMENTAL, periods, samples_per_period)
    values = offset + tone(time, FUNDAMENTAL, 0.15) + tone(time, NEAR_BLOCKER, blocker, phase=1.1)
    for number, (frequency, amplitude) in enumerate(products.items()):
        values += tone(time, frequency, amplitude, phase=0.4 * number)
    return time, values


def test_in_band_distortion_sums_every_product_in_the_channel():
    time, values = channel_record({400e3: 0.0015})
    assert in_band_distortion_db(time, values, FUNDAMENTAL, *CHANNEL, NEAR_BLOCKER) == pytest.approx(
        -40.0, abs=0.001
    )
    time, values = channel_record({400e3: 0.0015, 1.1e6: 0.0015, 1.9e6: 0.0015})
    assert in_band_distortion_db(time, values, FUNDAMENTAL, *CHANNEL, NEAR_BLOCKER) == pytest.approx(
        -40.0 + 10.0 * math.log10(3.0), abs=0.001
    )


def test_in_band_distortion_leaves_out_dc_the_blocker_and_products_past_the_band():
    time, values = channel_record({400e3: 0.0015, 2.1e6: 0.01, 3.8e6: 0.01}, offset=5.0, blocker=0.1)
    assert in_band_distortion_db(time, values, FUNDAMENTAL, *CHANNEL, NEAR_BLOCKER) == pytest.approx(
        -40.0, abs=0.001
    )
    assert in_band_distortion_db(time, values, FUNDAMENTAL, *CHANNEL) == pytest.approx(
        -40.0, abs=0.001
    )


def test_in_band_distortion_takes_the_bins_on_the_band_edges():
    time, values = channel_record({100e3: 0.0015, 2e6: 0.0015})
    both = in_band_distortion_db(time, values, FUNDAMENTAL, 100e3, 2e6, NEAR_BLOCKER)
    assert both == pytest.approx(-40.0 + 10.0 * math.log10(2.0), abs=0.001)
    inner = in_band_distortion_db(time, values, FUNDAMENTAL, 150e3, 1.95e6, NEAR_BLOCKER)
    assert inner < -200.0


def test_in_band_distortion_of_the_ngspice_fixture_column_by_column():
    data = read_wrdata(CASES / "square_sdr.txt", 4, "")
    time, alone, _, mixed = data.T
    assert in_band_distortion_db(time, alone, 100e3, 10e3, 450e3, 500e3) == pytest.approx(
        20.0 * math.log10(0.005), abs=0.005
    )
    assert in_band_distortion_db(time, mixed, 100e3, 10e3, 450e3, 500e3) == pytest.approx(
        20.0 * math.log10(0.005) + 10.0 * math.log10(2.0), abs=0.005
    )


CHANNEL_TIME, CHANNEL_VALUES = channel_record({400e3: 0.0015})
SLOW_CHANNEL_TIME, SLOW_CHANNEL_VALUES = channel_record(
    {400e3: 0.0015}, blocker=0.0, samples_per_period=20
)

CHANNEL_FAILURES = {
    "blocker off its periods": dict(blocker_hz=4.05e6),
    "blocker inside the band": dict(blocker_hz=1e6),
    "band falls": dict(low_hz=2e6, high_hz=10e3),
    "band up to nyquist": dict(t=SLOW_CHANNEL_TIME, v=SLOW_CHANNEL_VALUES, blocker_hz=None),
    "no bin but the tone's": dict(low_hz=150e3, high_hz=250e3),
    "tone off its periods": dict(tone_hz=210e3),
    "tone not dominant": dict(tone_hz=400e3),
    "zero low edge": dict(low_hz=0.0),
    "nan tone": dict(tone_hz=math.nan),
    "flat": dict(v=np.full(CHANNEL_TIME.size, 0.95)),
}


@pytest.mark.parametrize("name", sorted(CHANNEL_FAILURES))
def test_in_band_distortion_rejects_bad_input(name):
    case = {
        "t": CHANNEL_TIME,
        "v": CHANNEL_VALUES,
        "tone_hz": FUNDAMENTAL,
        "low_hz": CHANNEL[0],
        "high_hz": CHANNEL[1],
        "blocker_hz": NEAR_BLOCKER,
    }
    case.update(CHANNEL_FAILURES[name])
    with pytest.raises(ValueError):
        in_band_distortion_db(**case)


def test_in_band_distortion_messages_name_the_fault():
    with pytest.raises(ValueError, match="inside the band"):
        in_band_distortion_db(CHANNEL_TIME, CHANNEL_VALUES, FUNDAMENTAL, *CHANNEL, 1e6)
    with pytest.raises(ValueError, match="not a whole number"):
        in_band_distortion_db(CHANNEL_TIME, CHANNEL_VALUES, FUNDAMENTAL, *CHANNEL, 4.05e6)
    with pytest.raises(ValueError, match="no bin but the tone's"):
        in_band_distortion_db(CHANNEL_TIME, CHANNEL_VALUES, FUNDAMENTAL, 150e3, 250e3)
    with pytest.raises(ValueError, match="Nyquist"):
        in_band_distortion_db(SLOW_CHANNEL_TIME, SLOW_CHANNEL_VALUES, FUNDAMENTAL, *CHANNEL)
    assert in_band_distortion_db(
        SLOW_CHANNEL_TIME, SLOW_CHANNEL_VALUES, FUNDAMENTAL, 10e3, 1.9e6
    ) == pytest.approx(-40.0, abs=0.001)


# f3db_hz


def test_f3db_of_first_order():
    frequency = sweep()
    assert f3db_hz(frequency, first_order(frequency)) == pytest.approx(CORNER, rel=1e-3)


def test_f3db_of_second_order_butterworth():
    frequency = sweep()
    response = butterworth_second_order(frequency)
    assert f3db_hz(frequency, response) == pytest.approx(CORNER, rel=1e-3)
    assert f3db_hz(frequency, np.abs(response)) == pytest.approx(CORNER, rel=1e-3)


def test_f3db_with_the_corner_between_sweep_points():
    frequency = sweep(points_per_decade=50, low=1.37e3)
    assert f3db_hz(frequency, butterworth_second_order(frequency, 1.8e6)) == pytest.approx(
        1.8e6, rel=1e-3
    )


def test_f3db_reference_is_the_lowest_frequency_gain():
    frequency = sweep()
    assert f3db_hz(frequency, -2.0 * first_order(frequency)) == pytest.approx(CORNER, rel=1e-3)


def levels_to_gain(levels):
    return 10.0 ** (np.asarray(levels, dtype=float) / 20.0)


def crossing(frequencies, levels, index):
    target = levels[0] - HALF_POWER_DB
    start, end = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    fraction = (target - levels[index - 1]) / (levels[index] - levels[index - 1])
    return 10.0 ** (start + fraction * (end - start))


@pytest.mark.parametrize(
    "levels, index",
    [
        ([0.0, -1.0, -5.0, 0.0, 0.0, -3.5, -20.0, -30.0], 2),
        ([0.0, -1.0, -3.5, 0.0, 0.0, -5.0, -20.0, -30.0], 2),
        ([0.0, 0.5, 3.0, -1.0, -8.0, -40.0, -20.0, -30.0], 4),
        ([1.0, 0.0, -1.5, -2.0, -2.5, -15.0, 0.0, -1.0], 4),
    ],
)
def test_f3db_takes_the_first_downward_crossing(levels, index):
    frequencies = np.logspace(3, 10, len(levels))
    expected = crossing(frequencies, levels, index)
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(expected, rel=1e-9)


def test_f3db_crossing_exactly_on_a_point():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    levels = [0.0, -1.0, -HALF_POWER_DB, -10.0]
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(1e5, rel=1e-9)


def test_f3db_interpolates_in_log_frequency():
    frequencies = np.array([1e3, 1e5, 1e7])
    levels = [0.0, 0.0, -2.0 * HALF_POWER_DB]
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(1e6, rel=1e-9)


GOOD_SWEEP = sweep(points_per_decade=10)
GOOD_RESPONSE = butterworth_second_order(GOOD_SWEEP)

F3DB_FAILURES = {
    "empty": (np.array([]), np.array([])),
    "lengths differ": (GOOD_SWEEP, GOOD_RESPONSE[:-1]),
    "nan gain": (GOOD_SWEEP, with_value(np.abs(GOOD_RESPONSE), 3, math.nan)),
    "nan in complex gain": (GOOD_SWEEP, np.where(np.arange(GOOD_SWEEP.size) == 3, complex(1.0, math.nan), GOOD_RESPONSE)),
    "inf frequency": (with_value(GOOD_SWEEP, -1, math.inf), GOOD_RESPONSE),
    "decreasing": (GOOD_SWEEP[::-1].copy(), GOOD_RESPONSE[::-1].copy()),
    "out of order": (swapped(GOOD_SWEEP, 20, 21), GOOD_RESPONSE),
    "repeated frequency": (with_value(GOOD_SWEEP, 21, GOOD_SWEEP[20]), GOOD_RESPONSE),
    "zero frequency": (with_value(GOOD_SWEEP, 0, 0.0), GOOD_RESPONSE),
    "negative frequency": (with_value(GOOD_SWEEP, 0, -1.0), GOOD_RESPONSE),
    "too few points": (GOOD_SWEEP[:2], levels_to_gain([0.0, -10.0])),
    "flat": (GOOD_SWEEP, np.ones(GOOD_SWEEP.size)),
    "zero": (GOOD_SWEEP, np.zeros(GOOD_SWEEP.size)),
    "never crossed": (GOOD_SWEEP, levels_to_gain(np.linspace(0.0, -2.9, GOOD_SWEEP.size))),
    "sweep ends before the corner": (GOOD_SWEEP[:30], GOOD_RESPONSE[:30]),
    "complex frequency": (GOOD_SWEEP + 0j, GOOD_RESPONSE),
}


@pytest.mark.parametrize("name", sorted(F3DB_FAILURES))
def test_f3db_rejects_bad_input(name):
    frequency, gain = F3DB_FAILURES[name]
    with pytest.raises(ValueError):
        f3db_hz(frequency, gain)


@pytest.mark.parametrize("response", [butterworth_second_order, first_order])
@pytest.mark.parametrize("low", [3e6, 20e6])
def test_f3db_refuses_a_sweep_starting_above_the_corner(response, low):
    frequency = sweep(low=low)
    with pytest.raises(ValueError, match="not flat at the start of the sweep"):
        f3db_hz(frequency, response(frequency))


@pytest.mark.parametrize("response", [butterworth_second_order, first_order])
@pytest.mark.parametrize("low", [CORNER / 10.0, CORNER / 4.0, 0.9 * CORNER])
def test_f3db_refuses_a_sweep_starting_within_a_decade_below_the_corner(response, low):
    frequency = sweep(low=low)
    with pytest.raises(ValueError, match="not flat at the start of the sweep"):
        f3db_hz(frequency, response(frequency))


@pytest.mark.parametrize(
    "response, low", [(butterworth_second_order, CORNER / 20.0), (first_order, CORNER / 40.0)]
)
def test_f3db_of_a_sweep_starting_a_decade_and_more_below_the_corner(response, low):
    frequency = sweep(low=low)
    assert f3db_hz(frequency, response(frequency)) == pytest.approx(CORNER, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_f3db_flatness_limit_over_the_first_decade(sign):
    frequencies = np.logspace(3, 7, 41)
    levels = np.where(frequencies < 1e5, 0.0, -40.0 * np.log10(frequencies / 1e5) - 3.5)
    levels[9] = sign * 0.9 * PASSBAND_FLATNESS_DB
    expected = crossing(frequencies, levels, 20)
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(expected, rel=1e-9)
    levels[9] = sign * 1.1 * PASSBAND_FLATNESS_DB
    with pytest.raises(ValueError, match="not flat"):
        f3db_hz(frequencies, levels_to_gain(levels))
    # The point a decade above the first lies outside the span checked flat.
    levels[9] = 0.0
    levels[10] = sign * 1.1 * PASSBAND_FLATNESS_DB
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(expected, rel=1e-9)


def test_f3db_crossing_limit_a_decade_above_the_start():
    # One point a decade leaves only the first point in the span checked flat.
    frequencies = np.array([1e3, 1e5, 1e7])
    levels = [0.0, -5.0, -20.0]
    assert f3db_hz(frequencies, levels_to_gain(levels)) == pytest.approx(
        crossing(frequencies, levels, 1), rel=1e-9
    )
    assert crossing(frequencies, levels, 1) > 1e4
    levels = [0.0, -7.0, -20.0]
    assert crossing(frequencies, levels, 1) < 1e4
    with pytest.raises(ValueError, match="less than a decade above"):
        f3db_hz(frequencies, levels_to_gain(levels))


def test_f3db_a_decreasing_sweep_names_the_order():
    with pytest.raises(ValueError, match="not increasing"):
        f3db_hz(*F3DB_FAILURES["decreasing"])
    with pytest.raises(ValueError, match="never falls"):
        f3db_hz(*F3DB_FAILURES["never crossed"])


# reading wrdata files


def test_read_wrdata_of_the_ngspice_fixtures():
    assert read_wrdata(CASES / "rc_ac.txt", 3, "").shape == (121, 3)
    assert read_wrdata(CASES / "rc_tones.txt", 4, "").shape == (101, 4)
    tone_only = read_wrdata(CASES / "rc_tone.txt", 2, "")
    assert tone_only.shape == (101, 2)
    assert tone_only[0, 0] == pytest.approx(10e-6, rel=1e-12)
    assert tone_only[-1, 0] == pytest.approx(20e-6, rel=1e-12)


def test_read_wrdata_skips_blank_lines_and_reads_signs(tmp_path):
    path = tmp_path / "signs.txt"
    path.write_text("\n 1.0e-06 -2.5e-01 \n\n+2e-06\t.5\n")
    data = read_wrdata(path, 2, "time, value")
    assert data.tolist() == [[1e-6, -0.25], [2e-6, 0.5]]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n  \n", "no data"),
        (" 1e-6 0.1 \n 2e-6 \n", "line 2: 1 fields"),
        (" 1e-6 0.1 0.2 \n", "line 1: 3 fields"),
        (" 1e-6 0.1x \n", "not a number"),
        (" time v(out) \n 1e-6 0.1 \n", "not a number"),
        (" 1e-6 1,5 \n", "not a number"),
        (" 1e-6 1_5 \n", "not a number"),
        (" 1e-6 nan \n", "non-finite"),
        (" 1e-6 -nan \n", "non-finite"),
        (" 1e-6 inf \n", "non-finite"),
    ],
)
def test_read_wrdata_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, 2, "time, value")


def test_read_wrdata_rejects_binary_and_missing_files(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\xff\xfe\x00\x81binary")
    with pytest.raises(ValueError, match="not a text file"):
        read_wrdata(path, 2, "time, value")
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "missing.txt", 2, "time, value")


# command line


def write_thd_file(path, amplitudes=(0.15, 0.003, 0.0015), samples_per_period=100):
    time = coherent_time(FUNDAMENTAL, 4, samples_per_period, start=20e-6)
    return write_wrdata(path, time, distorted(time, list(amplitudes)))


def write_tones_file(path, passband_gain=0.97, stopband_gain=0.05):
    time, vin, vout = two_tones(passband_gain, stopband_gain)
    return write_wrdata(path, time, vin, time, vout)


def write_ac_file(path, response=butterworth_second_order, low=1e3):
    frequency = sweep(low=low)
    gain = response(frequency)
    return write_wrdata(path, frequency, gain.real, gain.imag)


def test_cli_thd(tmp_path):
    path = write_thd_file(tmp_path / "thd.txt")
    result = run_measure("thd", path, "--fundamental", "200e3")
    assert result.stdout.count("\n") == 1
    assert figures(result)["thd_db"] == pytest.approx(expected_thd([0.15, 0.003, 0.0015]), abs=0.01)


def test_cli_thd_harmonics_option(tmp_path):
    path = write_thd_file(tmp_path / "thd.txt", amplitudes=(0.15, 0.0, 0.0, 0.0015))
    assert figures(run_measure("thd", path, "--fundamental", "200e3"))["thd_db"] == pytest.approx(
        -40.0, abs=0.01
    )
    quiet = figures(run_measure("thd", path, "--fundamental", "200e3", "--harmonics", "3"))
    assert quiet["thd_db"] < -100.0


def test_cli_thd_refuses_a_fundamental_that_is_not_the_dominant_tone(tmp_path):
    path = write_thd_file(tmp_path / "thd.txt")
    result = run_measure("thd", path, "--fundamental", "400e3")
    assert_fails(result)
    assert "larger tone at 200000 Hz" in result.stderr
    result = run_measure("thd", CASES / "rc_tone.txt", "--fundamental", "500e3")
    assert_fails(result)
    assert "larger tone at 100000 Hz" in result.stderr


def test_cli_thd_with_a_harmonic_just_below_the_fundamental(tmp_path):
    path = write_thd_file(tmp_path / "thd.txt", amplitudes=(0.15, 0.149))
    assert figures(run_measure("thd", path, "--fundamental", "200e3"))["thd_db"] == pytest.approx(
        20.0 * math.log10(0.149 / 0.15), abs=0.001
    )


def test_cli_tones(tmp_path):
    path = write_tones_file(tmp_path / "tones.txt")
    values = figures(run_measure("tones", path, "--passband", "200e3", "--stopband", "10e6"))
    assert set(values) == {"passband_db", "rejection_db"}
    assert values["passband_db"] == pytest.approx(20.0 * math.log10(0.97), abs=0.001)
    assert values["rejection_db"] == pytest.approx(20.0 * math.log10(0.97 / 0.05), abs=0.001)


def test_cli_tones_rejection_sign(tmp_path):
    path = write_tones_file(tmp_path / "tones.txt", passband_gain=0.05, stopband_gain=0.97)
    values = figures(run_measure("tones", path, "--passband", "200e3", "--stopband", "10e6"))
    assert values["rejection_db"] == pytest.approx(-20.0 * math.log10(0.97 / 0.05), abs=0.001)


def test_cli_f3db(tmp_path):
    path = write_ac_file(tmp_path / "ac.txt")
    values = figures(run_measure("f3db", path))
    assert set(values) == {"f3db_mhz"}
    assert values["f3db_mhz"] == pytest.approx(CORNER / 1e6, rel=1e-3)
    path = write_ac_file(tmp_path / "ac_first.txt", response=first_order)
    assert figures(run_measure("f3db", path))["f3db_mhz"] == pytest.approx(CORNER / 1e6, rel=1e-3)


@pytest.mark.parametrize("low", [3e6, CORNER / 10.0])
def test_cli_f3db_refuses_a_sweep_not_flat_at_its_start(tmp_path, low):
    result = run_measure("f3db", write_ac_file(tmp_path / "ac.txt", low=low))
    assert_fails(result)
    assert "not flat at the start of the sweep" in result.stderr


def test_cli_f3db_of_a_sweep_starting_a_decade_and_more_below_the_corner(tmp_path):
    path = write_ac_file(tmp_path / "ac.txt", low=CORNER / 20.0)
    assert figures(run_measure("f3db", path))["f3db_mhz"] == pytest.approx(CORNER / 1e6, rel=1e-3)


def test_cli_relative_file_inside_signoff_dir(tmp_path):
    run_folder = tmp_path / "run"
    elsewhere = tmp_path / "elsewhere"
    run_folder.mkdir()
    elsewhere.mkdir()
    write_ac_file(run_folder / "ac.txt")
    values = figures(run_measure("f3db", "ac.txt", cwd=elsewhere, signoff_dir=run_folder))
    assert values["f3db_mhz"] == pytest.approx(CORNER / 1e6, rel=1e-3)
    assert_fails(run_measure("f3db", "ac.txt", cwd=elsewhere))
    assert_fails(run_measure("f3db", "ac.txt", cwd=run_folder, signoff_dir=elsewhere))


def test_cli_relative_file_in_the_current_directory_without_signoff_dir(tmp_path):
    write_ac_file(tmp_path / "ac.txt")
    assert "f3db_mhz" in figures(run_measure("f3db", "ac.txt", cwd=tmp_path))


def test_cli_absolute_file_ignores_signoff_dir(tmp_path):
    path = write_ac_file(tmp_path / "ac.txt")
    other = tmp_path / "other"
    other.mkdir()
    assert "f3db_mhz" in figures(run_measure("f3db", path, signoff_dir=other))


def test_cli_on_ngspice_ac_fixture():
    corner = 1.0 / (2.0 * math.pi * 1e3 * 400e-12)
    reference = -10.0 * math.log10(1.0 + (10e3 / corner) ** 2)
    # The analytic crossing of the lowest-frequency gain less 3.0103 dB.
    expected = corner * math.sqrt(10.0 ** ((HALF_POWER_DB - reference) / 10.0) - 1.0)
    values = figures(run_measure("f3db", "rc_ac.txt", signoff_dir=CASES))
    assert values["f3db_mhz"] == pytest.approx(expected / 1e6, rel=5e-4)


def rc_gain_db(frequency):
    corner = 1.0 / (2.0 * math.pi * 1e3 * 400e-12)
    return -10.0 * math.log10(1.0 + (frequency / corner) ** 2)


def test_cli_on_ngspice_tones_fixture():
    values = figures(
        run_measure("tones", CASES / "rc_tones.txt", "--passband", "100e3", "--stopband", "500e3")
    )
    assert values["passband_db"] == pytest.approx(rc_gain_db(100e3), abs=0.005)
    assert values["rejection_db"] == pytest.approx(rc_gain_db(100e3) - rc_gain_db(500e3), abs=0.005)


def test_cli_on_ngspice_tone_fixture():
    # The 500 kHz tone, a quarter of the 100 kHz one at the input, is the fifth harmonic.
    expected = 20.0 * math.log10(0.05 / 0.2) + rc_gain_db(500e3) - rc_gain_db(100e3)
    path = CASES / "rc_tone.txt"
    values = figures(run_measure("thd", path, "--fundamental", "100e3"))
    assert values["thd_db"] == pytest.approx(expected, abs=0.005)
    values = figures(run_measure("thd", path, "--fundamental", "100e3", "--harmonics", "4"))
    assert values["thd_db"] < -80.0


def write_text(path, text):
    path.write_text(text)
    return path


def good_lines(path):
    return path.read_text().splitlines(keepends=True)


def garble(writer, change):
    def make(path):
        writer(path)
        lines = good_lines(path)
        path.write_text("".join(change(lines)))
        return path

    return make


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " " + " ".join(fields) + " \n"


def shifted_time_column(lines, column):
    lines[7] = replace_field(lines[7], column, f"{float(lines[7].split()[column]) * 1.001:.8e}")
    return lines


THD_ARGUMENTS = ("thd", "--fundamental", "200e3")
TONES_ARGUMENTS = ("tones", "--passband", "200e3", "--stopband", "10e6")
F3DB_ARGUMENTS = ("f3db",)

CLI_FAILURES = {
    "thd empty file": (THD_ARGUMENTS, lambda path: write_text(path, "")),
    "thd blank file": (THD_ARGUMENTS, lambda path: write_text(path, "\n \n")),
    "thd truncated line": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:-1] + [lines[-1].split()[0] + "\n"]),
    ),
    "thd cut mid-number": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:-1] + [lines[-1].rstrip()[:-2] + "\n"]),
    ),
    "thd text in a number": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:5] + [replace_field(lines[5], 1, "0.9x1")] + lines[6:]),
    ),
    "thd nan": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:5] + [replace_field(lines[5], 1, "nan")] + lines[6:]),
    ),
    "thd header": (THD_ARGUMENTS, garble(write_thd_file, lambda lines: [" time v(out)\n"] + lines)),
    "thd four columns": (THD_ARGUMENTS, write_tones_file),
    "thd non-integer periods": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:-30]),
    ),
    "thd non-uniform": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:10] + lines[11:]),
    ),
    "thd non-monotonic": (
        THD_ARGUMENTS,
        garble(write_thd_file, lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:]),
    ),
    "thd harmonic above nyquist": (
        THD_ARGUMENTS,
        lambda path: write_thd_file(path, samples_per_period=16),
    ),
    "thd stated fundamental not the dominant tone": (
        ("thd", "--fundamental", "400e3"),
        write_thd_file,
    ),
    "thd flat": (
        THD_ARGUMENTS,
        lambda path: write_wrdata(path, GOOD_TIME, np.full(GOOD_TIME.size, 0.95)),
    ),
    "tones two columns": (TONES_ARGUMENTS, write_thd_file),
    "tones truncated line": (
        TONES_ARGUMENTS,
        garble(write_tones_file, lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:3]) + "\n"]),
    ),
    "tones time columns disagree": (
        TONES_ARGUMENTS,
        garble(write_tones_file, lambda lines: shifted_time_column(lines, 2)),
    ),
    "tones nan output": (
        TONES_ARGUMENTS,
        garble(write_tones_file, lambda lines: lines[:5] + [replace_field(lines[5], 3, "NaN")] + lines[6:]),
    ),
    "tones zero output": (
        TONES_ARGUMENTS,
        lambda path: write_wrdata(path, TONE_TIME, tone_case()["vin"], TONE_TIME, np.zeros(TONE_TIME.size)),
    ),
    "tones non-integer periods": (
        TONES_ARGUMENTS,
        garble(write_tones_file, lambda lines: lines[:-7]),
    ),
    "f3db two columns": (F3DB_ARGUMENTS, write_thd_file),
    "f3db text in a number": (
        F3DB_ARGUMENTS,
        garble(write_ac_file, lambda lines: lines[:3] + [replace_field(lines[3], 2, "--")] + lines[4:]),
    ),
    "f3db decreasing sweep": (F3DB_ARGUMENTS, garble(write_ac_file, lambda lines: lines[::-1])),
    "f3db never crossed": (F3DB_ARGUMENTS, garble(write_ac_file, lambda lines: lines[:200])),
    "f3db sweep starts above the corner": (F3DB_ARGUMENTS, lambda path: write_ac_file(path, low=3e6)),
    "f3db sweep starts within a decade of the corner": (
        F3DB_ARGUMENTS,
        lambda path: write_ac_file(path, low=CORNER / 4.0),
    ),
    "f3db inf": (
        F3DB_ARGUMENTS,
        garble(write_ac_file, lambda lines: lines[:3] + [replace_field(lines[3], 1, "inf")] + lines[4:]),
    ),
}


@pytest.mark.parametrize("name", sorted(CLI_FAILURES))
def test_cli_rejects_bad_files(tmp_path, name):
    arguments, make = CLI_FAILURES[name]
    path = make(tmp_path / "wave.txt")
    assert path.exists()
    command, *options = arguments
    assert_fails(run_measure(command, path, *options))


@pytest.mark.parametrize("command", ["thd", "tones", "f3db"])
def test_cli_rejects_a_missing_file(tmp_path, command):
    options = {"thd": THD_ARGUMENTS, "tones": TONES_ARGUMENTS, "f3db": F3DB_ARGUMENTS}[command][1:]
    result = run_measure(command, tmp_path / "missing.txt", *options)
    assert_fails(result)
    assert "missing.txt" in result.stderr


@pytest.mark.parametrize(
    "arguments",
    [
        (),
        ("thd",),
        ("noise", "file.txt"),
        ("thd", "file.txt"),
        ("tones", "file.txt", "--passband", "200e3"),
        ("thd", "file.txt", "--fundamental", "fast"),
    ],
)
def test_cli_rejects_bad_arguments(tmp_path, arguments):
    write_thd_file(tmp_path / "file.txt")
    assert_fails(run_measure(*arguments, cwd=tmp_path))


def test_cli_rejects_a_nan_fundamental(tmp_path):
    path = write_thd_file(tmp_path / "thd.txt")
    assert_fails(run_measure("thd", path, "--fundamental", "nan"))


# sdr on the command line


SDR_ARGUMENTS = ("--tone", "200e3", "--blocker", "4e6", "--band", "10e3", "2e6")


def write_sdr_file(path):
    time, alone = channel_record({400e3: 0.0015}, blocker=0.0)
    _, mixed = channel_record({400e3: 0.0015, 1.2e6: 0.003})
    return write_wrdata(path, time, alone, time, mixed)


def test_cli_sdr(tmp_path):
    values = figures(run_measure("sdr", write_sdr_file(tmp_path / "sdr.txt"), *SDR_ARGUMENTS))
    assert set(values) == {"sdr_tone_db", "sdr_blocker_db"}
    assert values["sdr_tone_db"] == pytest.approx(40.0, abs=0.001)
    expected = -10.0 * math.log10((0.0015**2 + 0.003**2) / 0.15**2)
    assert values["sdr_blocker_db"] == pytest.approx(expected, abs=0.001)


def test_cli_sdr_on_ngspice_square_fixture():
    values = figures(
        run_measure(
            "sdr", "square_sdr.txt", "--tone", "100e3", "--blocker", "500e3",
            "--band", "10e3", "450e3", signoff_dir=CASES,
        )
    )
    assert values["sdr_tone_db"] == pytest.approx(-20.0 * math.log10(0.005), abs=0.005)
    assert values["sdr_blocker_db"] == pytest.approx(
        -20.0 * math.log10(0.005) - 10.0 * math.log10(2.0), abs=0.005
    )


SDR_FAILURES = {
    "two columns": write_thd_file,
    "time columns disagree": garble(write_sdr_file, lambda lines: shifted_time_column(lines, 2)),
    "record off its periods": garble(write_sdr_file, lambda lines: lines[:-5]),
    "missing": None,
}


@pytest.mark.parametrize("name", sorted(SDR_FAILURES))
def test_cli_sdr_rejects_bad_files(tmp_path, name):
    path = tmp_path / "sdr.txt"
    if SDR_FAILURES[name] is not None:
        SDR_FAILURES[name](path)
    assert_fails(run_measure("sdr", path, *SDR_ARGUMENTS))


@pytest.mark.parametrize(
    "arguments",
    [
        ("--tone", "200e3", "--blocker", "4e6"),
        ("--tone", "200e3", "--blocker", "4e6", "--band", "10e3"),
        ("--tone", "200e3", "--band", "10e3", "2e6"),
        ("--tone", "200e3", "--blocker", "1e6", "--band", "10e3", "2e6"),
    ],
)
def test_cli_sdr_rejects_bad_arguments(tmp_path, arguments):
    assert_fails(run_measure("sdr", write_sdr_file(tmp_path / "sdr.txt"), *arguments))
