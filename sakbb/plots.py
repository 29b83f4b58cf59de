"""Plots of the sakbb datasheet, drawn from arrays that sakbb.datasheet reads from the runs."""

import math

import numpy as np

from sakbb.measure import f3db_hz, thd_db

# 640 x 400 px
FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
THD_HARMONICS = 9


def group_delay(frequency, response):
    """Return the group delay in seconds, -d(phase)/d(omega), of a complex response.

    frequency (Hz) must be positive and increasing, and dense enough that the phase
    moves by less than half a turn from one point to the next.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.ndim != 1:
        raise ValueError("frequency and response must be one-dimensional")
    if frequency.size != response.size:
        raise ValueError(
            f"frequency has {frequency.size} points and response has {response.size}"
        )
    if frequency.size < 3:
        raise ValueError(f"sweep too short: {frequency.size} points, at least 3 needed")
    if not np.isfinite(frequency).all() or not np.isfinite(response).all():
        raise ValueError("frequency and response must be finite")
    if (frequency <= 0.0).any() or (np.diff(frequency) <= 0.0).any():
        raise ValueError("frequency must be positive and strictly increasing")
    if (response == 0.0).any():
        index = int(np.argmax(response == 0.0))
        raise ValueError(f"response is zero at {frequency[index]:.6g} Hz, so it has no phase")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2.0 * math.pi * frequency, edge_order=2)


def thd_spectrum(time, value, fundamental_hz):
    """Return the spectrum of a tone's record cut to whole periods of the tone.

    The result is the frequencies (Hz), the levels (dBc), the number of periods and
    the THD (dB) from sakbb.measure.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = math.floor((time[-1] - time[0]) * fundamental_hz * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"the record is shorter than one period of {fundamental_hz:g} Hz")
    end = time[0] + periods / fundamental_hz
    keep = time <= end + 0.01 * (time[1] - time[0])
    time, value = time[keep], value[keep]
    distortion = thd_db(time, value, fundamental_hz, THD_HARMONICS)

    # The last sample repeats the first one period of the record later.
    record = value[:-1] - value[:-1].mean()
    spectrum = np.abs(np.fft.rfft(record))
    step = (time[-1] - time[0]) / (time.size - 1)
    frequency = np.fft.rfftfreq(record.size, step)
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[periods])
    return frequency, level, periods, distortion


# Drawing

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "lines.linewidth": 1.0})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def _corner_colours(corners):
    palette = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def filter_ac(responses, path):
    """Magnitude and group delay; responses is {corner: (frequency, complex response)}."""
    pyplot = _pyplot()
    colours = _corner_colours(responses)
    figure, (magnitude_axes, delay_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner, (frequency, response) in responses.items():
        corner_hz = f3db_hz(frequency, response)
        label = f"{corner}, -3 dB at {corner_hz / 1e6:.3f} MHz"
        magnitude = 20 * np.log10(np.abs(response))
        delay = group_delay(frequency, response) * 1e9
        magnitude_axes.semilogx(frequency, magnitude, color=colours[corner], label=label)
        delay_axes.semilogx(frequency, delay, color=colours[corner])
    magnitude_axes.set_ylabel("magnitude (dB)")
    magnitude_axes.set_ylim(-60, 5)
    magnitude_axes.legend(loc="lower left")
    delay_axes.set_ylabel("group delay (ns)")
    delay_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, delay_axes):
        axes.grid(True, alpha=0.3)
    _save(pyplot, figure, path)


def stopband(responses, worst, limit_db, band_hz, path):
    """Magnitude to 1 GHz with the stopband row's limit over its band.

    worst is {corner: (dB, MHz)}, the bench's own worst point on its finer grid.
    """
    pyplot = _pyplot()
    colours = _corner_colours(responses)
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner, (frequency, response) in responses.items():
        magnitude = 20 * np.log10(np.abs(response))
        level, at_mhz = worst[corner]
        label = f"{corner}, worst {level:.1f} dB at {at_mhz:.0f} MHz"
        axes.semilogx(frequency, magnitude, color=colours[corner], label=label)
    axes.hlines(limit_db, band_hz[0], band_hz[1], color="tab:green", linewidth=1.5,
                label=f"limit {limit_db:g} dB")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.legend(loc="lower left")
    axes.grid(True, alpha=0.3)
    _save(pyplot, figure, path)


def supply_rejection(curves, path):
    """PSRR+ and PSRR-; curves is {corner: (frequency, positive dB, negative dB)}."""
    pyplot = _pyplot()
    colours = _corner_colours(curves)
    figure, (positive_axes, negative_axes) = pyplot.subplots(
        2, 1, sharex=True, figsize=FIGURE_SIZE
    )
    for corner, (frequency, positive, negative) in curves.items():
        positive_axes.semilogx(frequency, positive, color=colours[corner], label=corner)
        negative_axes.semilogx(frequency, negative, color=colours[corner])
    for axes, name in ((positive_axes, "PSRR+ (dB), vdd to out"),
                       (negative_axes, "PSRR- (dB), vss to out")):
        axes.axhline(0, color="grey", linewidth=0.8)
        axes.set_ylabel(name)
        axes.grid(True, alpha=0.3)
    positive_axes.legend(loc="upper left")
    negative_axes.set_xlabel("frequency (Hz)")
    _save(pyplot, figure, path)


def opamp_ol(curves, gain_at_dc, unity, path):
    """Open-loop gain and phase; curves is {corner: (frequency, gain dB, phase deg)}."""
    pyplot = _pyplot()
    colours = _corner_colours(curves)
    figure, axes = pyplot.subplots(2, 2, sharex="col", figsize=FIGURE_SIZE)
    for corner, (frequency, gain, phase) in curves.items():
        colour = colours[corner]
        axes[0, 0].semilogx(
            frequency, gain, color=colour, label=f"{corner}, UGF {unity[corner]:.1f} MHz"
        )
        axes[1, 0].semilogx(frequency, phase, color=colour)
        window = (frequency >= 1e3) & (frequency <= 1e6)
        peak = int(np.argmax(np.where(window, gain, -np.inf)))
        rise = gain[peak] - gain_at_dc[corner]
        label = f"{corner}, peak +{rise:.1f} dB at {frequency[peak] / 1e3:.0f} kHz"
        axes[0, 1].semilogx(frequency[window], gain[window], color=colour, label=label)
        axes[1, 1].semilogx(frequency[window], phase[window], color=colour)
    axes[0, 0].set_title("1 Hz to 10 GHz")
    axes[0, 1].set_title("1 kHz to 1 MHz, Miller branch doublet")
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    for column in (0, 1):
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(loc="lower left", fontsize=6)
    for each in axes.flat:
        each.grid(True, alpha=0.3)
    _save(pyplot, figure, path)


def filter_loop(curves, margin, path):
    """Loop gain and phase; curves is {corner: (frequency, gain dB, phase deg)}."""
    pyplot = _pyplot()
    colours = _corner_colours(curves)
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner, (frequency, gain, phase) in curves.items():
        label = f"{corner}, PM {margin[corner]:.1f} deg"
        gain_axes.semilogx(frequency, gain, color=colours[corner], label=label)
        phase_axes.semilogx(frequency, phase, color=colours[corner])
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(loc="lower left")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
    _save(pyplot, figure, path)


def filter_step(records, path):
    """Output around the step; records is {corner: (time, value)}."""
    edges = {}
    for corner, (time, value) in records.items():
        step = value[-1] - value[0]
        if abs(step) < 1e-6:
            raise ValueError(f"the step record at {corner} holds no step")
        progress = (value - value[0]) / step
        halfway = time[int(np.argmax(progress >= 0.5))]
        arrival = time[int(np.argmax(progress >= 1.0))]
        edges[corner] = (halfway, arrival)

    # The record runs for tens of microseconds after the edge, so only the edge is shown.
    start = min(halfway for halfway, _ in edges.values()) - 0.5e-6
    end = max(halfway for halfway, _ in edges.values()) + 2.5e-6
    pyplot = _pyplot()
    colours = _corner_colours(records)
    figure, (value_axes, error_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    largest = 0.0
    for corner, (time, value) in records.items():
        shown = (time >= start) & (time <= end)
        error = (value - value[-1]) * 1e3
        largest = max(largest, float(np.max(np.abs(error[time >= edges[corner][1]]))))
        value_axes.plot(time[shown] * 1e6, value[shown], color=colours[corner], label=corner)
        error_axes.plot(time[shown] * 1e6, error[shown], color=colours[corner])
    error_axes.set_ylim(-1.5 * largest, 1.5 * largest)
    value_axes.set_ylabel("v(out) (V)")
    value_axes.legend(loc="lower right")
    error_axes.set_ylabel("v(out) - final (mV)")
    error_axes.set_xlabel("time (us)")
    for axes in (value_axes, error_axes):
        axes.grid(True, alpha=0.3)
    _save(pyplot, figure, path)


def filter_thd(time, value, fundamental_hz, corner, path):
    """Spectrum of one corner's tone with its harmonics marked; returns periods and THD."""
    frequency, level, periods, distortion = thd_spectrum(time, value, fundamental_hz)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    shown = frequency <= (THD_HARMONICS + 1) * fundamental_hz
    floor = -160
    axes.vlines(frequency[shown] / 1e6, floor, np.maximum(level[shown], floor), color="tab:blue")
    for order in range(2, THD_HARMONICS + 1):
        index = order * periods
        axes.plot(frequency[index] / 1e6, level[index], "v", color="tab:red", markersize=4)
        axes.annotate(
            f"{order}", (frequency[index] / 1e6, level[index]),
            textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7,
        )
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"filter_thd at {corner}, THD {distortion:.1f} dB")
    axes.grid(True, alpha=0.3)
    _save(pyplot, figure, path)
    return periods, distortion


def f3db_corners(groups, window, path):
    """-3 dB frequency of each corner; groups is [(legend, marker, {corner: MHz})]."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    names, values = [], []
    for _, _, figures in groups:
        names += list(figures)
        values += list(figures.values())
    low, high = window
    axes.axvspan(low, high, color="tab:green", alpha=0.12, zorder=0)
    for limit in window:
        axes.axvline(limit, color="tab:green", linewidth=1.0, zorder=1)
    position = 0
    for (legend, marker, figures), colour in zip(groups, ("tab:blue", "tab:orange", "tab:red")):
        positions = list(range(position, position + len(figures)))
        axes.plot(list(figures.values()), positions, marker, color=colour, label=legend)
        position += len(figures)
    for index, value in enumerate(values):
        axes.annotate(f"{value:.3f}", (value, index), textcoords="offset points",
                      xytext=(6, -3), fontsize=7)
    axes.set_yticks(list(range(len(names))), names)
    axes.invert_yaxis()
    span = max(values + [high]) - min(values + [low])
    axes.set_xlim(min(values + [low]) - 0.1 * span, max(values + [high]) + 0.2 * span)
    axes.set_xlabel("-3 dB frequency (MHz)")
    axes.legend(loc="lower right")
    axes.grid(True, axis="x", alpha=0.3)
    _save(pyplot, figure, path)
