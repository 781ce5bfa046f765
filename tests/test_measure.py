import numpy as np
import pytest

from fantail.measure import (
    MeasurementError,
    read_columns,
    rising_edges,
    sample_at,
    settling_time,
    tone_metrics,
)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def tone(count=64, cycles=7, amplitude=0.6, harmonics=(), phase=0.3):
    n = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * cycles * n / count + phase)
    for order, dbc in harmonics:
        level = amplitude * 10 ** (dbc / 20)
        record += level * np.sin(2 * np.pi * order * cycles * n / count + 0.7 * order)
    return record + 0.9


# spectra

def test_sfdr_of_known_harmonics():
    metrics = tone(harmonics=[(2, -75.0), (3, -68.0)])
    result = tone_metrics(metrics)
    assert result["sfdr_db"] == pytest.approx(68.0, abs=0.01)
    assert result["harmonics_dbc"][2] == pytest.approx(-75.0, abs=0.01)
    assert result["harmonics_dbc"][3] == pytest.approx(-68.0, abs=0.01)


def test_sndr_adds_every_spur():
    result = tone_metrics(tone(harmonics=[(2, -70.0), (3, -80.0)]))
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(1e-7 + 1e-8), abs=0.01)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.01)


def test_amplitude_is_not_off_by_two():
    assert tone_metrics(tone(amplitude=0.6))["amplitude"] == pytest.approx(0.6, rel=1e-9)


def test_folded_harmonic_and_nyquist_bin():
    count, cycles = 64, 16
    n = np.arange(count)
    # the second harmonic of bin 16 lands on bin 32, the Nyquist bin, at -66 dBc;
    # a tone at Nyquist has an rms value equal to its amplitude, hence the root of two
    spur = 0.6 * 10 ** (-66 / 20) / np.sqrt(2)
    record = 0.6 * np.sin(2 * np.pi * cycles * n / count + 0.4) + spur * np.cos(np.pi * n)
    result = tone_metrics(record)
    assert result["sfdr_db"] == pytest.approx(66.0, abs=0.01)


def test_sign_of_spur_level():
    louder = tone_metrics(tone(harmonics=[(3, -60.0)]))["sfdr_db"]
    quieter = tone_metrics(tone(harmonics=[(3, -80.0)]))["sfdr_db"]
    assert louder == pytest.approx(60.0, abs=0.01)
    assert quieter == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("record, message", [
    (np.full(64, 0.9), "constant"),
    (np.arange(4.0), "at least"),
    (np.array([[0.0] * 8]), "one-dimensional"),
    (np.r_[tone()[:-1], np.nan], "not finite"),
])
def test_bad_records_fail(record, message):
    with pytest.raises(MeasurementError, match=message):
        tone_metrics(record)


def test_incoherent_record_fails():
    n = np.arange(64)
    noise = np.random.default_rng(7).normal(size=64)
    with pytest.raises(MeasurementError, match="no dominant tone"):
        tone_metrics(noise + 0.01 * np.sin(2 * np.pi * 7.5 * n / 64))


# settling

def exponential(tau=1e-9, step=1.2, delay=5e-9, stop=60e-9, points=60001, falling=False):
    time = np.linspace(0, stop, points)
    rise = step * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
    return time, (step - rise if falling else rise)


def test_settling_of_known_tail():
    time, value = exponential()
    expected = 1e-9 * np.log(1.2 / 0.6e-3)
    assert settling_time(time, value, 5e-9, 0.6e-3) == pytest.approx(expected, rel=2e-3)


def test_falling_edge_settles_alike():
    time, value = exponential(falling=True)
    expected = 1e-9 * np.log(1.2 / 0.6e-3)
    assert settling_time(time, value, 5e-9, 0.6e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_from_the_given_edge():
    time, value = exponential()
    early = settling_time(time, value, 5e-9, 0.6e-3)
    late = settling_time(time, value, 6e-9, 0.6e-3)
    assert early - late == pytest.approx(1e-9, rel=1e-3)


def test_slow_tail_against_long_hold():
    # a 2.2 mV tail of 50 ns on top of a fast step: the long hold shows it
    time = np.linspace(0, 600e-9, 600001)
    value = 1.2 * (1 - np.exp(-time / 0.5e-9)) - 2.2e-3 * np.exp(-time / 50e-9)
    short = settling_time(time[time <= 44e-9], value[time <= 44e-9], 0.0, 0.6e-3)
    full = settling_time(time, value, 0.0, 0.6e-3)
    assert short < 20e-9
    assert full == pytest.approx(50e-9 * np.log(2.2 / 0.6), rel=1e-2)


def test_ringing_last_exit():
    time = np.linspace(0, 100e-9, 100001)
    value = 1.0 - np.exp(-time / 5e-9) * np.cos(2 * np.pi * time / 4e-9)
    result = settling_time(time, value, 0.0, 1e-3)
    assert 5e-9 * np.log(1 / 1e-3) - 4e-9 < result <= 5e-9 * np.log(1 / 1e-3)


def test_settled_waveform_takes_no_time():
    time = np.linspace(0, 10e-9, 11)
    assert settling_time(time, np.full(11, 0.9), 1e-9, 1e-3) == 0.0


@pytest.mark.parametrize("kwargs, message", [
    ({"start": 100e-9}, "outside the waveform"),
    ({"band": 0.0}, "positive"),
    ({"final": 5.0}, "ends outside"),
])
def test_bad_settling_requests_fail(kwargs, message):
    time, value = exponential()
    arguments = {"start": 5e-9, "band": 0.6e-3, **kwargs}
    with pytest.raises(MeasurementError, match=message):
        settling_time(time, value, **arguments)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasurementError, match="length"):
        settling_time(np.arange(10.0), np.arange(9.0), 1.0, 0.1)


# waveform helpers

def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert rising_edges(time, value, 0.9) == pytest.approx([0.5, 3.5])


def test_sample_outside_fails():
    with pytest.raises(MeasurementError, match="outside"):
        sample_at(np.arange(3.0), np.arange(3.0), [5.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", 3)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_columns(CASES / "garbled_sample.txt", 3)


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError, match="columns"):
        read_columns(CASES / "two_columns_sample.txt", 3)
