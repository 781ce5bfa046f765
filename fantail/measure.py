"""Spectral and settling measurements on simulated records."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _as_record(values, least=8):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1:
        raise MeasurementError("a record must be one-dimensional")
    if record.size < least:
        raise MeasurementError(f"a record needs at least {least} samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")
    return record


def tone_metrics(samples, harmonics=9):
    """SFDR and SNDR of a coherent record of one tone.

    The record must hold a whole number of tone periods, so no window is used
    and every bin apart from DC and the tone counts as spur, noise or distortion.
    """
    record = _as_record(samples)
    count = record.size
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0

    tone_bin = int(np.argmax(spectrum))
    tone = spectrum[tone_bin]
    if tone <= 0.0:
        raise MeasurementError("the record is constant")

    rest = spectrum.copy()
    rest[tone_bin] = 0.0
    spur_bin = int(np.argmax(rest))
    spur = rest[spur_bin]
    floor = tone * 1e-30
    sfdr_db = 10.0 * np.log10(tone / max(spur, floor))
    sndr_db = 10.0 * np.log10(tone / max(rest.sum(), floor))

    leak = spectrum[tone_bin] / spectrum.sum()
    if leak < 0.5:
        raise MeasurementError("no dominant tone: the record is not coherent or holds no signal")

    distortion = {}
    for order in range(2, harmonics + 1):
        folded = (order * tone_bin) % count
        folded = min(folded, count - folded)
        if folded not in (0, tone_bin):
            distortion[order] = 10.0 * np.log10(max(spectrum[folded], floor) / tone)

    amplitude = 2.0 * np.sqrt(tone) / count
    return {
        "sfdr_db": float(sfdr_db),
        "sndr_db": float(sndr_db),
        "tone_bin": tone_bin,
        "spur_bin": spur_bin,
        "amplitude": float(amplitude),
        "harmonics_dbc": distortion,
    }


def settling_time(time, value, start, band, final=None):
    """Time from `start` to the last exit from a band of +-band around `final`.

    `final` defaults to the last value of the waveform. A waveform that is in
    the band from `start` on settles in zero time.
    """
    time = _as_record(time, least=2)
    value = _as_record(value, least=2)
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if band <= 0:
        raise MeasurementError("the band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")

    if final is None:
        final = value[-1]
    after = time >= start
    t_after = time[after]
    error = np.abs(value[after] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t_after.size - 1:
        raise MeasurementError("the waveform ends outside the band")

    # interpolate the crossing between the last sample outside and the next one inside
    t0, t1 = t_after[last], t_after[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return float(crossing - start)


def sample_at(time, value, instants):
    """The waveform at each instant, by linear interpolation."""
    time = _as_record(time, least=2)
    value = _as_record(value, least=2)
    instants = np.asarray(instants, dtype=float)
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def rising_edges(time, value, threshold):
    """Times at which the waveform crosses the threshold upwards."""
    time = _as_record(time, least=2)
    value = _as_record(value, least=2)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)


def read_columns(path, columns):
    """Read a wrdata file of `columns` (time, value) pairs: one time and the values."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * columns}")
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: too few rows")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]
