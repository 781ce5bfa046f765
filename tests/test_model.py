import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from fantail import model
from fantail.measure import MeasurementError, tone_metrics

CASES = Path(__file__).parent / "cases"

FREQUENCY = model.TONE_BIN * model.SAMPLE_RATE / model.RECORD
INSTANTS = np.arange(model.RECORD) / model.SAMPLE_RATE


def parameters(**changes):
    base = model.Parameters(
        transfer=(0.0, 1 / 3e4),
        beta=0.75,
        crossover_hz=140e6,
        phase_margin_deg=75.0,
        transconductance=2.8e-3,
        slew_current=0.48e-3,
        gate_voltage=tuple(np.linspace(0.5, 1.3, 81)),
        gate_resistance=tuple(np.full(81, 8.0)),
        gate_resistance_n=tuple(np.full(81, 8.0)),
        series_resistance=100.0,
        track_capacitance=3e-12,
        sampling_capacitance=3e-12,
        hold_noise=100e-6,
        temperature=300.0,
    )
    return replace(base, **changes)


# finite gain

def test_gain_error_is_one_over_a_beta():
    gain, beta = 3e4, 0.75
    sampled = np.linspace(-0.6, 0.6, 7)
    held = model.static_output(sampled, (0.0, 1 / gain), beta)
    error = 1 - held[sampled != 0] / sampled[sampled != 0]
    assert error == pytest.approx(np.full(6, 1 / (1 + gain * beta)), rel=1e-9)


def test_gain_error_uses_the_feedback_factor():
    held_low = model.static_output([0.5], (0.0, 1 / 1e3), 0.5)[0]
    held_high = model.static_output([0.5], (0.0, 1 / 1e3), 1.0)[0]
    assert 0.5 - held_low == pytest.approx(2 * (0.5 - held_high), rel=2e-3)


# fitted nonlinearity

def test_cubic_gives_its_hd3():
    linear, cubic, amplitude = 1.0, -2e-3, 0.6
    wave = amplitude * np.sin(2 * np.pi * FREQUENCY * INSTANTS)
    harmonics = tone_metrics(linear * wave + cubic * wave**3)["harmonics_dbc"]
    expected = 20 * math.log10(abs(cubic) * amplitude**2 / (4 * linear))
    assert harmonics[3] == pytest.approx(expected, abs=0.01)


def test_fitted_cubic_transfer_gives_its_hd3():
    gain, cubic, beta, amplitude = 3e4, 1e-3, 0.75, 0.6
    output = np.linspace(-0.72, 0.72, 37)
    fitted = model.fit_transfer(output, output / gain + cubic * output**3)
    assert fitted[1] == pytest.approx(1 / gain, rel=1e-6)
    assert fitted[3] == pytest.approx(cubic, rel=1e-6)

    sampled = amplitude * np.sin(2 * np.pi * FREQUENCY * INSTANTS)
    held = model.static_output(sampled, fitted, beta)
    scale = 1 + 1 / (gain * beta)
    expected = 20 * math.log10(cubic / beta * amplitude**2 / (4 * scale**3))
    assert tone_metrics(held)["harmonics_dbc"][3] == pytest.approx(expected, abs=0.05)


def test_fit_needs_enough_points():
    with pytest.raises(model.ModelError):
        model.fit_transfer([0.0, 0.1, 0.2], [0.0, 1e-6, 2e-6])


# settling and slew

def settle_alone(duration, margin=90.0, slew_current=1e3, start=0.0, target=1.0):
    return model.settle(np.array([target]), start, duration, 100e6, margin, 2.8e-3, slew_current, 0.75)[0]


def test_settling_is_exponential_with_the_crossover_time_constant():
    tau = 1 / (2 * np.pi * 100e6)
    for multiple in (1.0, 3.0, 7.0):
        assert settle_alone(multiple * tau) == pytest.approx(1 - math.exp(-multiple), abs=1e-8)


def test_settling_starts_from_its_start():
    tau = 1 / (2 * np.pi * 100e6)
    assert settle_alone(2 * tau, start=-0.5, target=0.5) == pytest.approx(0.5 - math.exp(-2), abs=1e-8)


def test_lower_phase_margin_overshoots():
    tau = 1 / (2 * np.pi * 100e6)
    times = np.linspace(0.2, 8, 40) * tau
    first_order = max(settle_alone(t) for t in times)
    second_order = max(settle_alone(t, margin=45.0) for t in times)
    assert first_order < 1 < second_order


def test_slew_is_a_ramp_at_the_slew_current():
    omega, transconductance, beta, current = 2 * np.pi * 100e6, 2.8e-3, 0.75, 10e-6
    rate = current * omega / (transconductance * beta)
    for duration in (5e-9, 10e-9, 20e-9):
        output = model.settle(np.array([1.0]), 0.0, duration, 100e6, 90.0, transconductance, current, beta)[0]
        assert output == pytest.approx(rate * duration, rel=2e-3)


def test_full_hold_settles_below_a_microvolt():
    target = np.array([-0.6, 0.1, 0.6])
    held = model.settle(target, 0.0, model.HOLD_TIME, 140e6, 75.0, 2.8e-3, 0.48e-3, 0.75)
    assert np.max(np.abs(held - target)) < 1e-6


# tracking

def test_constant_resistance_tracks_as_a_first_order_lag():
    resistance, capacitance, amplitude = 100.0, 3e-12, 0.3
    tau = resistance * capacitance
    omega = 2 * np.pi * FREQUENCY
    sampled = model.track(INSTANTS, FREQUENCY, amplitude, lambda v: np.full_like(v, resistance), capacitance)
    magnitude = 1 / math.sqrt(1 + (omega * tau) ** 2)
    expected = 2 * amplitude * magnitude * np.sin(omega * INSTANTS - math.atan(omega * tau))
    assert np.max(np.abs(sampled - expected)) < 1e-9
    assert np.max(np.abs(sampled - 2 * amplitude * np.sin(omega * INSTANTS))) > 1e-4


def test_even_resistance_gives_third_harmonic():
    # each side lags by C*R(v)*dv/dt; the even part r2*x^2 of R gives HD3 = C*r2*A^2*omega/4
    base, curvature, capacitance, amplitude = 60.0, 100.0, 3e-12, 0.3
    middle = model.INPUT_COMMON_MODE

    def resistance(voltage):
        return base + curvature * (voltage - middle) ** 2

    sampled = model.track(INSTANTS, FREQUENCY, amplitude, resistance, capacitance)
    expected = 20 * math.log10(capacitance * curvature * amplitude**2 * 2 * np.pi * FREQUENCY / 4)
    harmonics = tone_metrics(sampled)["harmonics_dbc"]
    assert harmonics[3] == pytest.approx(expected, abs=0.1)
    assert harmonics[2] < -200


def test_odd_resistance_cancels_between_the_sides():
    middle = model.INPUT_COMMON_MODE
    sampled = model.track(INSTANTS, FREQUENCY, 0.3, lambda v: 60 + 100 * (v - middle), 3e-12)
    assert tone_metrics(sampled)["sfdr_db"] > 120


def test_input_outside_the_gate_sweep_fails():
    with pytest.raises(model.ModelError):
        model.hold_record(parameters(), model.RECORD, model.TONE_BIN, amplitude=0.45)


# noise

def test_kt_over_c():
    assert model.sampled_noise(300.0, 3e-12, 1.0) == pytest.approx(52.55e-6, rel=1e-3)
    assert model.sampled_noise(300.0, 3e-12, 0.5) == pytest.approx(52.55e-6 * math.sqrt(2), rel=1e-3)


def test_record_noise_has_its_rms():
    quiet = parameters(hold_noise=0.0)
    noisy = model.hold_record(quiet, model.LONG_RECORD, model.LONG_TONE_BIN, mechanisms=("noise",))
    clean = 2 * model.AMPLITUDE * np.sin(
        2 * np.pi * model.LONG_TONE_BIN / model.LONG_RECORD * np.arange(model.LONG_RECORD)
    )
    expected = model.sampled_noise(300.0, 3e-12, 0.75)
    assert np.std(noisy - clean) == pytest.approx(expected, rel=0.05)


def test_noise_is_seeded():
    first = model.hold_record(parameters(), 256, 7, mechanisms=("noise",))
    second = model.hold_record(parameters(), 256, 7, mechanisms=("noise",))
    assert np.array_equal(first, second)


def test_unknown_mechanism_fails():
    with pytest.raises(model.ModelError):
        model.hold_record(parameters(), model.RECORD, model.TONE_BIN, mechanisms=("tracking", "jitter"))


# block outputs

def test_slew_current_and_transconductance():
    vid = np.linspace(-0.4, 0.4, 161)
    current = 0.5e-3 * np.tanh(3e-3 * vid / 0.5e-3)
    slope, largest = model.transconductance_and_slew(vid, current)
    assert slope == pytest.approx(3e-3, rel=1e-3)
    assert largest == pytest.approx(0.5e-3 * math.tanh(2.4), rel=1e-6)


def test_sweep_short_of_the_slew_current_fails():
    vid = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(model.ModelError):
        model.transconductance_and_slew(vid, 0.5e-3 * np.tanh(3e-3 * vid / 0.5e-3))


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_transfer(tmp_path)
    with pytest.raises(MeasurementError):
        model.read_gate(tmp_path)


def test_garbled_block_output_fails(tmp_path):
    for name in ("ota_transfer_up.txt", "ota_transfer_down.txt", "sampler_ron.txt"):
        shutil.copy(CASES / "model_garbled_sweep.txt", tmp_path / name)
    with pytest.raises(MeasurementError):
        model.read_transfer(tmp_path)
    with pytest.raises(MeasurementError):
        model.read_gate(tmp_path)
    shutil.copy(CASES / "model_garbled_sweep.txt", tmp_path / "hold_dm_v.txt")
    shutil.copy(CASES / "model_garbled_sweep.txt", tmp_path / "hold_dm_i.txt")
    with pytest.raises(MeasurementError):
        model.read_loop(tmp_path)


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.figure({"cs_pf": 3.0}, "plate_pf", "model_sampler.sp")
    with pytest.raises(model.ModelError):
        model.figure({"plate_pf": float("nan")}, "plate_pf", "model_sampler.sp")


def test_netlist_without_sampling_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt fantail_sampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2\n"
        "XC5 plate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7\n"
        ".ends fantail_sampler\n"
    )
    with pytest.raises(model.ModelError):
        model.plate_capacitors(netlist)


def test_capacitors_read_from_the_netlist():
    found = model.plate_capacitors(CASES / "model_sampler_netlist.sp")
    assert sorted((w, l, s) for w, l, s, _ in found) == [(3.7, 3.7, False), (38.6, 38.6, True)]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    shutil.copy(CASES / "model_failing.sp", tmp_path / "bench" / "model_failing.sp")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(model.ModelError):
        model.simulate("model_failing.sp", tmp_path, header, header)


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model"]) != 0
    assert "sfdr" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_block_output(tmp_path, monkeypatch, capsys):
    for name in ("ota_transfer_up.txt", "ota_transfer_down.txt", "sampler_ron.txt", "hold_dm_v.txt", "hold_dm_i.txt"):
        shutil.copy(CASES / "model_garbled_sweep.txt", tmp_path / name)
    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: {"cs_pf": 3.0, "plate_pf": 3.03})
    monkeypatch.setattr(model, "capacitor_copies", lambda netlist: [])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main(["model"]) != 0
    assert "sfdr" not in capsys.readouterr().out


def test_one_sided_slope_gives_second_harmonic():
    middle = model.INPUT_COMMON_MODE
    sloped = lambda v: 60 + 100 * (v - middle)
    plain = lambda v: np.full_like(v, 60.0)
    harmonics = tone_metrics(model.track(INSTANTS, FREQUENCY, 0.3, (sloped, plain), 3e-12))["harmonics_dbc"]
    assert harmonics[2] > -100
    swapped = tone_metrics(model.track(INSTANTS, FREQUENCY, 0.3, (plain, sloped), 3e-12))["harmonics_dbc"]
    assert swapped[2] == pytest.approx(harmonics[2], abs=0.01)


def test_parameters_survive_the_file(tmp_path):
    original = parameters()
    model.save_parameters(original, tmp_path / "parameters.json")
    assert model.load_parameters(tmp_path / "parameters.json") == original


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "parameters.json").write_text('{"beta": 0.75}\n')
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "parameters.json")
