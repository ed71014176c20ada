import argparse
import math
import subprocess
from pathlib import Path

import numpy as np

from furtapstim import ciff

TAP_COUNT = 16
MAX_POLES = 3
BAND_LOW = 1e3
BAND_EDGE = 390625.0
RECORD = 1 << 16
TONE_BIN = 64  # fs/1024 in a 2**16 record

# values per parameter, as (fewest, most)
COUNTS = {
    "period": (1, 1),
    "tap_on": (TAP_COUNT, TAP_COUNT),
    "tap_off": (TAP_COUNT, TAP_COUNT),
    "charge_00": (TAP_COUNT, TAP_COUNT),
    "charge_01": (TAP_COUNT, TAP_COUNT),
    "charge_10": (TAP_COUNT, TAP_COUNT),
    "charge_11": (TAP_COUNT, TAP_COUNT),
    "transresistance": (1, 1),
    "poles": (1, MAX_POLES),
    "offset": (1, 1),
    "noise_inband": (1, 1),
}

PARAMETER_FILE = "model.params"
TAP_FILE = "taps.txt"
OUTPUT_FILE = "model.out"


class ModelError(RuntimeError):
    pass


# PARAMETER FILE


def checked_parameters(parameters):
    """The parameters as lists of floats, after checking names, counts and values."""
    unknown = sorted(set(parameters) - set(COUNTS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [name for name in COUNTS if name not in parameters]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    checked = {}
    for name, (fewest, most) in COUNTS.items():
        try:
            values = np.atleast_1d(np.asarray(parameters[name], dtype=float))
        except (TypeError, ValueError):
            raise ModelError(f"{name}: not numbers: {parameters[name]!r}") from None
        if values.ndim != 1 or not fewest <= values.size <= most:
            expected = str(fewest) if fewest == most else f"{fewest} to {most}"
            raise ModelError(f"{name} takes {expected} values, got {values.size}")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: holds NaN or infinity")
        checked[name] = [float(value) for value in values]
    return checked


def write_parameters(parameters, path):
    checked = checked_parameters(parameters)
    lines = [name + " " + " ".join(f"{value:.17g}" for value in values) for name, values in checked.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            parameters[name] = [float(value) for value in values]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line!r}") from None
    return checked_parameters(parameters)


# RUNS


def write_taps(words, path):
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise ModelError("tap stream must be a non-empty vector")
    if not np.issubdtype(words.dtype, np.integer) or words.min() < 0 or words.max() >= 1 << TAP_COUNT:
        raise ModelError("tap words must be integers from 0 to 0xffff")
    Path(path).write_text("".join(f"{int(word):04x}\n" for word in words))
    return Path(path)


def read_output(path, count=None):
    """vout and vmean columns of a model run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no output")
    rows = path.read_text().splitlines()
    data = np.empty((len(rows), 2))
    for number, row in enumerate(rows):
        words = row.split()
        try:
            if len(words) != 2:
                raise ValueError
            data[number] = [float(words[0]), float(words[1])]
        except ValueError:
            raise ModelError(f"{path}:{number + 1}: expected 'vout vmean', got {row!r}") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds NaN or infinity")
    if count is not None and len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} cycles, {count} expected")
    return data[:, 0], data[:, 1]


def run(image, parameters, folder, seed=1, arguments=(), count=None, timeout=600):
    """Run a compiled model top in folder and return its vout and vmean."""
    image = Path(image)
    if not image.is_file():
        raise ModelError(f"{image}: no such model image (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = write_parameters(parameters, folder / PARAMETER_FILE)
    output = folder / OUTPUT_FILE
    output.unlink(missing_ok=True)

    command = ["vvp", "-n", str(image.resolve()), f"+model_params={parameter_path.resolve()}",
               f"+model_seed={int(seed)}", f"+out={output.resolve()}", *arguments]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{image.name} ran past {timeout} s") from None
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ModelError(f"{image.name} exited with {result.returncode}: " + " | ".join(message))
    return read_output(output, count)


def play(image, parameters, taps, folder, seed=1, timeout=600):
    """vout and vmean of the cycles that held each tap word."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    tap_path = write_taps(taps, Path(folder) / TAP_FILE)
    return run(image, parameters, folder, seed, [f"+taps={tap_path.resolve()}"], len(taps), timeout)


def tone(image, parameters, folder, seed=1, cycles=RECORD, timeout=600):
    """vout and vmean of a -3 dBFS sine at fs/1024 from the stimulus logic, after its lead-in."""
    return run(image, parameters, folder, seed, [f"+cycles={int(cycles)}"], cycles, timeout)


# FIGURES


def sndr_db(record, signal_bin=TONE_BIN):
    """In-band SNDR of a 2**16-sample record holding a coherent tone at signal_bin."""
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD,):
        raise ValueError(f"record must hold {RECORD} samples, got shape {record.shape}")
    return ciff.inband_sqnr(record, signal_bin)


def tone_vpp(record, signal_bin=TONE_BIN):
    """Peak-to-peak level of a coherent tone at signal_bin in a 2**16-sample record."""
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD,) or not np.all(np.isfinite(record)):
        raise ValueError(f"record must hold {RECORD} finite samples, got shape {record.shape}")
    return 4.0 * abs(np.fft.rfft(record)[signal_bin]) / RECORD


def line_powers(record, period):
    """Frequency and one-sided power of every spectral line of a record, rectangular window."""
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("record must be a vector of numbers") from None
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise ValueError("record must be one finite vector of at least 16 samples")
    if not period > 0:
        raise ValueError(f"sample period must be positive, got {period}")
    count = record.size
    power = 2.0 * np.abs(np.fft.rfft(record)) ** 2 / count ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2  # Nyquist line counts once
    return np.fft.rfftfreq(count, period), power


def inband_rms(record, period, low=BAND_LOW, high=BAND_EDGE):
    """Rms of the spectral lines of a record from low to high, with a rectangular window."""
    frequency, power = line_powers(record, period)
    if not 0 < low < high <= 0.5 / period:
        raise ValueError(f"band {low} to {high} Hz does not fit a {period} s sample period")
    lines = (frequency >= low) & (frequency <= high)
    if not lines.any():
        raise ValueError("no spectral line falls in the band")
    return math.sqrt(np.sum(power[lines]))


def out_of_band_rms(record, period, edge=BAND_EDGE):
    """Rms of the spectral lines of a record above edge, up to half the sample rate.

    A line at edge itself is in band. Sampled once a cycle, this is the residual
    that an ADC at the clock rate folds into its own band.
    """
    frequency, power = line_powers(record, period)
    if not 0 < edge < 0.5 / period:
        raise ValueError(f"band edge {edge} Hz does not fit a {period} s sample period")
    return math.sqrt(np.sum(power[frequency > edge]))


def out_of_band_part(record, period, edge=BAND_EDGE):
    """The record less its spectral lines up to edge, for a coherent record."""
    frequency, _ = line_powers(record, period)
    if not 0 < edge < 0.5 / period:
        raise ValueError(f"band edge {edge} Hz does not fit a {period} s sample period")
    record = np.asarray(record, dtype=float)
    spectrum = np.fft.rfft(record)
    spectrum[frequency <= edge] = 0
    return np.fft.irfft(spectrum, record.size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furtapstim.model")
    parser.add_argument("--image", default="build/model/tone.vvp", help="compiled tone top")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", required=True, help="folder for the run's files")
    args = parser.parse_args(argv)
    vout, _ = tone(args.image, read_parameters(args.params), args.folder, args.seed)
    print(f"sndr_db = {sndr_db(vout):.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
