"""Waveform measurements of the sakbb filter from ngspice wrdata records."""

import argparse
import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

# The half-power level, 3.0103 dB.
HALF_POWER_DB = 10.0 * math.log10(2.0)

# Sample times may stray from a uniform grid, and a record from a whole number
# of periods, by this fraction of one sample step.
STEP_TOLERANCE = 0.01

# wrdata prints nine significant digits, so a printed time carries a rounding
# error up to half a unit in its ninth digit; a difference of two times carries
# up to this much of the largest time.
PRINTED_PRECISION = 1e-8

# A waveform whose root-mean-square variation is at most this fraction of its
# largest magnitude is flat.
FLAT_RATIO = 1e-9

# A tone whose amplitude is below this fraction of the waveform's peak-equivalent
# root-mean-square variation (120 dB down) is absent.
TONE_FLOOR = 1e-6

# A sweep must start at least this factor (a decade) below its -3 dB crossing,
# and its magnitude is checked flat over that span from its first point.
PASSBAND_SPAN = 10.0

# The most, in dB, that the magnitude over that span may stray from the first
# point: a low-pass response leaves its passband level at least as the square of
# frequency, so the first point then lies within about 0.005 dB of that level.
PASSBAND_FLATNESS_DB = 0.5

# A band edge within this fraction of the bin spacing of a bin takes that bin,
# despite rounding in the division.
BAND_EDGE_TOLERANCE = 1e-6

MINIMUM_SAMPLES = 4
MINIMUM_SWEEP_POINTS = 3

DEFAULT_HARMONICS = 9


def _vector(name, values, allow_complex=False):
    array = np.asarray(values)
    if np.iscomplexobj(array) and not allow_complex:
        raise ValueError(f"{name} must be real, got complex values")
    try:
        array = array.astype(complex if np.iscomplexobj(array) else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must hold numbers: {error}") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    not_finite = ~np.isfinite(array)
    if not_finite.any():
        index = int(np.argmax(not_finite))
        raise ValueError(f"{name} holds a non-finite value ({array[index]}) at index {index}")
    return array


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        described = ", ".join(f"{name} has {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ: {described}")


def _positive_frequency(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a frequency in Hz, got {value!r}")
    try:
        frequency = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a frequency in Hz, got {value!r}") from error
    if not math.isfinite(frequency) or frequency <= 0.0:
        raise ValueError(f"{name} must be a positive finite frequency in Hz, got {value!r}")
    return frequency


def _uniform_step(time):
    """Return the sample step and the time tolerance of a uniformly sampled record."""
    if time.size < MINIMUM_SAMPLES:
        raise ValueError(
            f"record too short: {time.size} samples, at least {MINIMUM_SAMPLES} needed"
        )
    steps = np.diff(time)
    backward = steps <= 0.0
    if backward.any():
        index = int(np.argmax(backward)) + 1
        raise ValueError(
            f"time is not strictly increasing at index {index} "
            f"({time[index - 1]:.9g} s then {time[index]:.9g} s)"
        )
    step = (time[-1] - time[0]) / (time.size - 1)
    tolerance = STEP_TOLERANCE * step + PRINTED_PRECISION * float(np.max(np.abs(time)))
    deviation = np.abs(steps - step)
    if deviation.max() > tolerance:
        index = int(np.argmax(deviation)) + 1
        raise ValueError(
            f"time is not uniformly sampled: the step before index {index} is "
            f"{steps[index - 1]:.6g} s against a mean step of {step:.6g} s "
            "(resample the transient with ngspice linearize)"
        )
    return step, tolerance


def _whole_periods(time, frequency, tolerance):
    """Return how many whole periods of frequency the record spans from first to last sample."""
    span = time[-1] - time[0]
    periods = span * frequency
    count = round(periods)
    if count < 1 or span + tolerance < 1.0 / frequency:
        raise ValueError(
            f"record too short: it spans {periods:.6g} periods of {frequency:.6g} Hz, "
            "less than one"
        )
    if abs(span - count / frequency) > tolerance:
        raise ValueError(
            f"record spans {periods:.6f} periods of {frequency:.6g} Hz, "
            f"not a whole number (within {STEP_TOLERANCE:g} of a sample step)"
        )
    return count


def _check_below_nyquist(bin_index, samples, frequency, step, what):
    if 2 * bin_index >= samples:
        raise ValueError(
            f"{what} at {frequency:.6g} Hz is not below the Nyquist frequency "
            f"{0.5 / step:.6g} Hz of the record (sample step {step:.6g} s)"
        )


def _spectrum(name, values):
    """Return the DFT of a coherent record, its last sample left out and its mean removed.

    The last sample lies one whole record after the first, so it repeats it.
    """
    record = values[:-1]
    variation = record - record.mean()
    largest = float(np.max(np.abs(record)))
    root_mean_square = math.sqrt(float(np.mean(variation**2)))
    if largest == 0.0 or root_mean_square <= FLAT_RATIO * largest:
        raise ValueError(f"{name} is flat: it holds no tone")
    return np.fft.rfft(variation), root_mean_square


def _tone(name, spectrum, root_mean_square, samples, bin_index, frequency):
    component = spectrum[bin_index]
    amplitude = 2.0 * abs(component) / samples
    if amplitude < TONE_FLOOR * math.sqrt(2.0) * root_mean_square:
        raise ValueError(
            f"{name} holds no tone at {frequency:.6g} Hz "
            f"(amplitude {amplitude:.3g} against a variation of {root_mean_square:.3g} RMS)"
        )
    return component


def _check_dominant(name, spectrum, samples, bin_index, frequency):
    """Refuse a record whose largest non-DC bin is not the one of its stated fundamental."""
    amplitudes = 2.0 * np.abs(spectrum) / samples
    if samples % 2 == 0:
        # The Nyquist bin holds a real tone whole, not as one of two mirrored halves.
        amplitudes[-1] /= 2.0
    fundamental_amplitude = amplitudes[bin_index]
    others = amplitudes.copy()
    others[[0, bin_index]] = 0.0
    largest = int(np.argmax(others))
    if others[largest] > fundamental_amplitude:
        raise ValueError(
            f"{name} holds a larger tone at {largest * frequency / bin_index:.6g} Hz "
            f"(amplitude {others[largest]:.3g}) than at the stated fundamental "
            f"{frequency:.6g} Hz (amplitude {fundamental_amplitude:.3g}): "
            "give the record's dominant tone as the fundamental"
        )


def harmonics_of(t, v, fundamental_hz, harmonics=DEFAULT_HARMONICS):
    """Return the fundamental's amplitude and harmonics 2 to harmonics as fractions of it.

    The record must be uniformly sampled and span a whole number of periods of
    the fundamental from its first to its last sample, and the fundamental must
    be its largest tone.
    """
    if (
        isinstance(harmonics, bool)
        or not isinstance(harmonics, numbers.Integral)
        or harmonics < 2
    ):
        raise ValueError(f"harmonics must be an integer of at least 2, got {harmonics!r}")
    time = _vector("t", t)
    values = _vector("v", v)
    _same_length(t=time, v=values)
    fundamental = _positive_frequency("fundamental_hz", fundamental_hz)
    step, tolerance = _uniform_step(time)
    periods = _whole_periods(time, fundamental, tolerance)
    samples = time.size - 1
    _check_below_nyquist(
        harmonics * periods, samples, harmonics * fundamental, step, f"harmonic {harmonics}"
    )
    spectrum, root_mean_square = _spectrum("v", values)
    fundamental_component = _tone(
        "v", spectrum, root_mean_square, samples, periods, fundamental
    )
    _check_dominant("v", spectrum, samples, periods, fundamental)
    harmonic_bins = periods * np.arange(2, harmonics + 1)
    return 2.0 * abs(fundamental_component) / samples, (
        np.abs(spectrum[harmonic_bins]) / abs(fundamental_component)
    )


def thd_db(t, v, fundamental_hz, harmonics=DEFAULT_HARMONICS):
    """Return the total harmonic distortion in dB of a tone at fundamental_hz.

    The record must be uniformly sampled and span a whole number of periods of
    the fundamental from its first to its last sample, and the fundamental must
    be its largest tone. Harmonics 2 to harmonics are summed in power against
    the fundamental, from DFT bins of the record.
    """
    _, ratios = harmonics_of(t, v, fundamental_hz, harmonics)
    harmonic_power = float(np.sum(ratios**2))
    if harmonic_power == 0.0:
        return -math.inf
    return 10.0 * math.log10(harmonic_power)


def tone_gain_db(t, vin, vout, frequency_hz):
    """Return the gain in dB of vout over vin at frequency_hz, from one DFT bin of the whole record.

    The record must be uniformly sampled and span a whole number of periods of
    frequency_hz from its first to its last sample.
    """
    time = _vector("t", t)
    input_values = _vector("vin", vin)
    output_values = _vector("vout", vout)
    _same_length(t=time, vin=input_values, vout=output_values)
    frequency = _positive_frequency("frequency_hz", frequency_hz)
    step, tolerance = _uniform_step(time)
    periods = _whole_periods(time, frequency, tolerance)
    samples = time.size - 1
    _check_below_nyquist(periods, samples, frequency, step, "the tone")
    input_spectrum, input_rms = _spectrum("vin", input_values)
    output_spectrum, output_rms = _spectrum("vout", output_values)
    input_component = _tone("vin", input_spectrum, input_rms, samples, periods, frequency)
    output_component = _tone("vout", output_spectrum, output_rms, samples, periods, frequency)
    return 20.0 * math.log10(abs(output_component) / abs(input_component))


def in_band_distortion_db(t, v, tone_hz, low_hz, high_hz, blocker_hz=None):
    """Return the power of every bin from low_hz to high_hz but the tone's, in dB against the tone.

    The record must be uniformly sampled and span a whole number of periods of
    the tone, and of the blocker where one is given, from its first to its last
    sample. The tone must be the record's largest tone, and the blocker must lie
    outside the band, whose upper edge must lie below the Nyquist frequency.
    """
    time = _vector("t", t)
    values = _vector("v", v)
    _same_length(t=time, v=values)
    tone = _positive_frequency("tone_hz", tone_hz)
    low = _positive_frequency("low_hz", low_hz)
    high = _positive_frequency("high_hz", high_hz)
    if low >= high:
        raise ValueError(f"the band must rise: {low:.6g} Hz to {high:.6g} Hz")
    step, tolerance = _uniform_step(time)
    periods = _whole_periods(time, tone, tolerance)
    if blocker_hz is not None:
        blocker = _positive_frequency("blocker_hz", blocker_hz)
        if low <= blocker <= high:
            raise ValueError(
                f"the blocker at {blocker:.6g} Hz lies inside the band "
                f"{low:.6g} Hz to {high:.6g} Hz, where it would count as distortion"
            )
        _whole_periods(time, blocker, tolerance)
    samples = time.size - 1
    resolution = tone / periods
    first = math.ceil(low / resolution - BAND_EDGE_TOLERANCE)
    last = math.floor(high / resolution + BAND_EDGE_TOLERANCE)
    _check_below_nyquist(last, samples, high, step, "the band's upper edge")
    bins = [index for index in range(first, last + 1) if index != periods]
    if not bins:
        raise ValueError(
            f"the band {low:.6g} Hz to {high:.6g} Hz holds no bin but the tone's "
            f"(bins are {resolution:.6g} Hz apart): lengthen the record"
        )
    spectrum, root_mean_square = _spectrum("v", values)
    tone_component = _tone("v", spectrum, root_mean_square, samples, periods, tone)
    _check_dominant("v", spectrum, samples, periods, tone)
    distortion_power = float(np.sum(np.abs(spectrum[bins]) ** 2))
    if distortion_power == 0.0:
        return -math.inf
    return 10.0 * math.log10(distortion_power / abs(tone_component) ** 2)


def _check_flat_start(frequency, level):
    """Refuse a sweep whose magnitude is not flat from its first point up to a decade above it."""
    count = int(np.count_nonzero(frequency < PASSBAND_SPAN * frequency[0]))
    departure = np.abs(level[:count] - level[0])
    index = int(np.argmax(departure))
    if departure[index] > PASSBAND_FLATNESS_DB:
        raise ValueError(
            f"the gain is not flat at the start of the sweep: {level[index]:.4f} dB at "
            f"{frequency[index]:.6g} Hz against {level[0]:.4f} dB at {frequency[0]:.6g} Hz, "
            f"more than {PASSBAND_FLATNESS_DB:g} dB apart within a decade of the start; "
            "start the sweep in the passband, at least a decade below the corner"
        )


def f3db_hz(freq, gain):
    """Return the -3 dB frequency in Hz of a low-pass sweep.

    gain is the linear transfer, real or complex, at each frequency of freq,
    which must increase. The reference is the gain at the lowest frequency; the
    result is the first downward crossing of the reference less 3.0103 dB,
    interpolated linearly in dB against log frequency. The sweep must start in
    the passband: its magnitude below a decade above the lowest frequency must
    stay within PASSBAND_FLATNESS_DB of the reference, and the crossing must lie
    at least a decade above the lowest frequency.
    """
    frequency = _vector("freq", freq)
    transfer = _vector("gain", gain, allow_complex=True)
    _same_length(freq=frequency, gain=transfer)
    if frequency.size < MINIMUM_SWEEP_POINTS:
        raise ValueError(
            f"sweep too short: {frequency.size} points, at least {MINIMUM_SWEEP_POINTS} needed"
        )
    if (frequency <= 0.0).any():
        index = int(np.argmax(frequency <= 0.0))
        raise ValueError(f"freq must be positive, got {frequency[index]:.9g} Hz at index {index}")
    not_increasing = np.diff(frequency) <= 0.0
    if not_increasing.any():
        index = int(np.argmax(not_increasing)) + 1
        raise ValueError(
            f"freq is not increasing at index {index} ({frequency[index - 1]:.9g} Hz then "
            f"{frequency[index]:.9g} Hz): give the sweep from low to high frequency"
        )
    magnitude = np.abs(transfer)
    if (magnitude == 0.0).any():
        index = int(np.argmax(magnitude == 0.0))
        raise ValueError(f"gain is zero at {frequency[index]:.6g} Hz: no signal to measure")
    level = 20.0 * np.log10(magnitude)
    target = level[0] - HALF_POWER_DB
    below = np.nonzero(level <= target)[0]
    if below.size == 0:
        lowest = int(np.argmin(level))
        raise ValueError(
            f"the gain never falls to {target:.4f} dB, 3.0103 dB below its "
            f"{level[0]:.4f} dB at {frequency[0]:.6g} Hz; its lowest is "
            f"{level[lowest]:.4f} dB at {frequency[lowest]:.6g} Hz"
        )
    _check_flat_start(frequency, level)
    index = int(below[0])
    start = math.log10(frequency[index - 1])
    end = math.log10(frequency[index])
    fraction = (target - level[index - 1]) / (level[index] - level[index - 1])
    corner = 10.0 ** (start + fraction * (end - start))
    if corner < PASSBAND_SPAN * frequency[0]:
        raise ValueError(
            f"the -3 dB crossing at {corner:.6g} Hz lies less than a decade above the "
            f"sweep's first frequency {frequency[0]:.6g} Hz: start the sweep at least "
            "a decade below the corner"
        )
    return corner


_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


def resolve_path(name):
    """Return the path of a wrdata file, a relative name taken inside SIGNOFF_DIR when that is set."""
    path = Path(name)
    base = os.environ.get("SIGNOFF_DIR")
    if path.is_absolute() or not base:
        return path
    return Path(base) / path


def read_wrdata(path, columns, layout):
    """Return the rows of a wrdata file as an array with the given number of columns.

    layout names the columns for messages, as in "time, value".
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(
                f"{path}, line {number}: {len(fields)} fields, expected {columns} ({layout})"
            )
        row = []
        for field in fields:
            if _NOT_FINITE.fullmatch(field):
                raise ValueError(f"{path}, line {number}: non-finite value {field!r}")
            if not _NUMBER.fullmatch(field):
                raise ValueError(f"{path}, line {number}: {field!r} is not a number")
            row.append(float(field))
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows, dtype=float)


def _figure(name, value, digits):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return f"{name} = {value:.{digits}f}"


def _run_thd(arguments):
    data = read_wrdata(resolve_path(arguments.file), 2, "time, value")
    distortion = thd_db(data[:, 0], data[:, 1], arguments.fundamental, arguments.harmonics)
    return [_figure("thd_db", distortion, 4)]


def _read_two_traces(file, columns):
    time, first, second_time, second = read_wrdata(resolve_path(file), 4, columns).T
    # Both time columns are one scale vector printed twice, so they match exactly.
    differing = time != second_time
    if differing.any():
        row = int(np.argmax(differing))
        raise ValueError(
            f"the two time columns disagree at data row {row + 1} "
            f"({time[row]:.9g} s against {second_time[row]:.9g} s)"
        )
    return time, first, second


def _run_tones(arguments):
    time, input_values, output_values = _read_two_traces(arguments.file, "time, vin, time, vout")
    passband = tone_gain_db(time, input_values, output_values, arguments.passband)
    stopband = tone_gain_db(time, input_values, output_values, arguments.stopband)
    return [
        _figure("passband_db", passband, 4),
        _figure("rejection_db", passband - stopband, 4),
    ]


def _run_sdr(arguments):
    time, alone, mixed = _read_two_traces(
        arguments.file, "time, tone alone, time, tone with blocker"
    )
    low, high = arguments.band
    figures = []
    for name, values in (("sdr_tone_db", alone), ("sdr_blocker_db", mixed)):
        distortion = in_band_distortion_db(
            time, values, arguments.tone, low, high, arguments.blocker
        )
        figures.append(_figure(name, -distortion, 4))
    return figures


def _run_f3db(arguments):
    data = read_wrdata(resolve_path(arguments.file), 3, "frequency, real, imaginary")
    corner = f3db_hz(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return [_figure("f3db_mhz", corner / 1e6, 6)]


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m sakbb.measure",
        description="Measure a waveform written by ngspice wrdata. A relative FILE is "
        "taken inside SIGNOFF_DIR when that is set.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of a tone from a 2-column file (time, value)")
    thd.add_argument("file", metavar="FILE")
    thd.add_argument("--fundamental", type=float, required=True, help="fundamental in Hz")
    thd.add_argument(
        "--harmonics",
        type=int,
        default=DEFAULT_HARMONICS,
        help=f"highest harmonic summed (default {DEFAULT_HARMONICS})",
    )
    thd.set_defaults(run=_run_thd)

    tones = commands.add_parser(
        "tones",
        help="passband gain and stopband rejection from a 4-column file (time, vin, time, vout)",
    )
    tones.add_argument("file", metavar="FILE")
    tones.add_argument("--passband", type=float, required=True, help="passband tone in Hz")
    tones.add_argument("--stopband", type=float, required=True, help="stopband tone in Hz")
    tones.set_defaults(run=_run_tones)

    sdr = commands.add_parser(
        "sdr",
        help="in-band signal-to-distortion ratio of a tone alone and beside a blocker, "
        "from a 4-column file (time, tone alone, time, tone with blocker)",
    )
    sdr.add_argument("file", metavar="FILE")
    sdr.add_argument("--tone", type=float, required=True, help="tone in Hz")
    sdr.add_argument("--blocker", type=float, required=True, help="blocker in Hz")
    sdr.add_argument(
        "--band",
        type=float,
        nargs=2,
        required=True,
        metavar=("LOW", "HIGH"),
        help="band in Hz whose bins, but the tone's, count as distortion",
    )
    sdr.set_defaults(run=_run_sdr)

    f3db = commands.add_parser(
        "f3db", help="-3 dB frequency from a 3-column AC file (frequency, real, imaginary)"
    )
    f3db.add_argument("file", metavar="FILE")
    f3db.set_defaults(run=_run_f3db)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        lines = arguments.run(arguments)
    except (OSError, ValueError) as error:
        print(f"sakbb.measure {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
