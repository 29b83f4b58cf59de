"""Command bench model: fit the system model at one corner and compare it with the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sakbb import model
from sakbb.measure import f3db_hz, harmonics_of, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# Block runs, then the whole filter on transistors
DECKS = {
    "network": "benches/model/network.sp",
    "opamp": "benches/model/opamp.sp",
    "follower": "benches/model/follower.sp",
    "filter_ac": "benches/filter_ac.sp",
    "filter_thd": "benches/filter_thd.sp",
    "filter_noise": "benches/filter_noise.sp",
}

# The same settings as signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SOURCE_RESISTANCE = 1e3
TONE_FREQUENCY = 200e3
TONE_AMPLITUDE = 0.15
BLOCKERS = {"sndr_db": 10e6, "sndr_4m_db": 4e6}
INPUT_LOADING_FREQUENCY = 2e6
NOISE_SEED = 1

# The open-loop fit stops where the wiring takes over.
FIT_LOW = 1e3
FIT_HIGH = 200e6

# Band in which the fitted A(jf) is held to the op-amp's run
CHECK_LOW = 10e3
CHECK_HIGH = 50e6

# HD2 to HD5 set the model's distortion
HARMONICS = 4

_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def prepare(deck, header, netlist, extracted):
    """The deck with the corner's header and cells after its title line."""
    lines = (ROOT / deck).read_text(encoding="utf-8").splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if extracted:
        # the extraction names the stage 2 nets x2_a and x2_b
        body = body.replace("xota.x2.", "xota.x2_")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(name, text, folder):
    """Run one deck in folder and return its log; any ngspice error fails the bench."""
    deck = folder / f"model_{name}.sp"
    deck.write_text(text, encoding="utf-8")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log = result.stdout
    (folder / f"model_{name}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}")
    errors = [line for line in log.splitlines() if _ERROR.match(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return log


def printed(log, name):
    for line in log.splitlines():
        match = _PRINTED.match(line)
        if match and match.group(1) == name:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
            return value
    raise BenchError(f"{name} was not printed")


def complex_columns(path, count):
    """Frequency and count complex vectors of a wrdata file."""
    data = read_wrdata(path, 3 * count, f"{count} complex vectors")
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def fit_network(folder):
    frequency, drive_in = complex_columns(folder / "network_in.txt", 5)
    _, drive_inp = complex_columns(folder / "network_inp.txt", 5)
    return model.network_from_admittances(
        frequency[0],
        [vector[0] for vector in drive_in],
        [vector[0] for vector in drive_inp],
        SOURCE_RESISTANCE,
    )


def fit_opamp(folder, follower_log):
    frequency, drive = complex_columns(folder / "opamp_drive.txt", 6)
    for name in ("opamp_load.txt", "opamp_bias.txt"):
        other, _ = complex_columns(folder / name, 6)
        if other.shape != frequency.shape or np.any(other != frequency):
            raise BenchError(f"{name} is not on the frequency grid of opamp_drive.txt")
    _, load = complex_columns(folder / "opamp_load.txt", 6)
    _, bias = complex_columns(folder / "opamp_bias.txt", 6)
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    quiet = {"out": 0.0, "vbn": 0.0}
    runs = [
        ([vector[band] for vector in drive], quiet),
        ([vector[band] for vector in load], dict(quiet, out=1.0)),
        ([vector[band] for vector in bias], dict(quiet, vbn=1.0)),
    ]
    opamp = model.opamp_from_runs(frequency[band], runs)

    input_frequency, (admittance,) = complex_columns(folder / "follower_input.txt", 1)
    index = int(np.argmin(np.abs(input_frequency - INPUT_LOADING_FREQUENCY)))
    if abs(input_frequency[index] / INPUT_LOADING_FREQUENCY - 1.0) > 1e-3:
        raise BenchError(f"follower_input.txt has no point at {INPUT_LOADING_FREQUENCY:g} Hz")
    noise = read_wrdata(folder / "opamp_noise.txt", 2, "frequency, inoise_spectrum")
    opamp = model.with_input(
        opamp,
        input_frequency[index],
        admittance[index],
        printed(follower_log, "offset_v"),
        noise[:, 0],
        noise[:, 1],
    )

    simulated = drive[4] / drive[0]
    return opamp, frequency, simulated


def _open_loop_ratio(opamp, frequency, simulated, low, high):
    """Fitted A(jf) over the simulated one, in the band."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise BenchError(f"the run has no point from {low:g} Hz to {high:g} Hz")
    return model.open_loop_gain(opamp, frequency[band]) / np.asarray(simulated)[band]


# Project rows

def open_loop_magnitude_error_db(opamp, frequency, simulated, low=CHECK_LOW, high=CHECK_HIGH):
    """Worst magnitude error of the fitted A(jf) against drive[4]/drive[0] of the run."""
    ratio = _open_loop_ratio(opamp, frequency, simulated, low, high)
    return float(np.max(np.abs(20.0 * np.log10(np.abs(ratio)))))


def open_loop_phase_error_deg(opamp, frequency, simulated, low=CHECK_LOW, high=CHECK_HIGH):
    """Worst phase error of the fitted A(jf) against the run, in the same band."""
    ratio = _open_loop_ratio(opamp, frequency, simulated, low, high)
    return float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def noise_error_pct(network, opamp, temperature, transistor_uvrms):
    """The model's integrated output noise, 10 kHz to 2 MHz, against filter_noise's vn_uvrms."""
    modelled = model.integrated_noise(network, opamp, temperature) * 1e6
    return 100.0 * abs(modelled - transistor_uvrms) / transistor_uvrms


def open_loop_misfit_db(opamp, frequency, simulated):
    """Largest gain error of the fitted A(jf) from 10 kHz to 100 MHz."""
    return open_loop_magnitude_error_db(opamp, frequency, simulated, 10e3, 100e6)


def f3db_shift_pct(f3db, network, opamp, frequency):
    """Move of a -3 dB frequency from the model with an ideal op-amp and the same input loading."""
    ideal = model.filter_f3db_hz(network, model.ideal_opamp(opamp), frequency)
    return 100.0 * (f3db - ideal) / ideal


def run():
    folder = Path(_environment("SIGNOFF_DIR"))
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    temperature = float(_environment("SIGNOFF_TEMP"))
    extracted = "sakbb_stage2" not in Path(netlist).read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")

    logs = {}
    for name, deck in DECKS.items():
        logs[name] = simulate(name, prepare(deck, header, netlist, extracted), folder)

    network = fit_network(folder)
    opamp, frequency, simulated = fit_opamp(folder, logs["follower"])

    # transistors against the model, on the transistors' own frequency grid
    sweep = read_wrdata(folder / "filter_ac.txt", 3, "frequency, real, imaginary")
    transistor_f3db = f3db_hz(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])
    model_f3db = model.filter_f3db_hz(network, opamp, sweep[:, 0])
    error = 100.0 * abs(model_f3db - transistor_f3db) / transistor_f3db

    tone = read_wrdata(folder / "filter_thd.txt", 2, "time, value")
    amplitude, ratios = harmonics_of(tone[:, 0], tone[:, 1], TONE_FREQUENCY, HARMONICS + 1)
    distortion = model.distortion_coefficients(amplitude, ratios)
    transistor_noise = printed(logs["filter_noise"], "vn_uvrms")

    figures = {
        "f3db_mhz": transistor_f3db / 1e6,
        "model_f3db_mhz": model_f3db / 1e6,
        "f3db_error_pct": error,
        "r1_kohm": network.r1 / 1e3,
        "r2_kohm": network.r2 / 1e3,
        "r1_pole_kohm": network.r1_pole / 1e3,
        "c_pole_pf": network.c_pole * 1e12,
        "c1_pf": network.c1 * 1e12,
        "c2_pf": network.c2 * 1e12,
        "gm1_ms": opamp.gm1 * 1e3,
        "r_out1_kohm": opamp.r_out1 / 1e3,
        "c_out1_pf": opamp.c_out1 * 1e12,
        "cc_pf": opamp.cc * 1e12,
        "ca_pf": opamp.ca * 1e12,
        "cb_pf": opamp.cb * 1e12,
        "rz_kohm": opamp.rz / 1e3,
        "rb_kohm": opamp.rb / 1e3,
        "gm6_ms": opamp.gm6 * 1e3,
        "r_out_kohm": opamp.r_out / 1e3,
        "c_load_pf": opamp.c_load * 1e12,
        "c_input_ff": opamp.c_input * 1e15,
        "dc_gain_db": 20.0 * math.log10(opamp.dc_gain),
        "gbw_mhz": opamp.gbw / 1e6,
        "mirror_pole_mhz": 1e-6 / (2.0 * math.pi * opamp.mirror_tau),
        "open_loop_misfit_db": open_loop_misfit_db(opamp, frequency, simulated),
        "open_loop_magnitude_error_db": open_loop_magnitude_error_db(opamp, frequency, simulated),
        "open_loop_phase_error_deg": open_loop_phase_error_deg(opamp, frequency, simulated),
        "f3db_shift_model_pct": f3db_shift_pct(model_f3db, network, opamp, sweep[:, 0]),
        "f3db_shift_transistor_pct": f3db_shift_pct(transistor_f3db, network, opamp, sweep[:, 0]),
        "gain_error_pct": 100.0 * model.gain_error(network, opamp),
        "offset_mv": opamp.offset * 1e3,
        "noise_1m_nv": float(opamp.input_noise(np.array([1e6]))[0]) * 1e9,
        "vn_uvrms": model.integrated_noise(network, opamp, temperature) * 1e6,
        "filter_vn_uvrms": transistor_noise,
        "noise_error_pct": noise_error_pct(network, opamp, temperature, transistor_noise),
    }
    for order, ratio in enumerate(ratios, start=2):
        figures[f"hd{order}_db"] = 20.0 * math.log10(ratio)
    for name, blocker in BLOCKERS.items():
        record = model.sndr(
            network,
            opamp,
            temperature,
            [(TONE_FREQUENCY, TONE_AMPLITUDE), (blocker, TONE_AMPLITUDE)],
            distortion=distortion,
            seed=NOISE_SEED,
        )
        figures[name] = record.sndr_db

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"sakbb.model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
