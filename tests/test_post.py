from pathlib import Path

import numpy as np
import pytest

from fantail import post
from fantail.loop import phase_margin
from fantail.measure import MeasurementError
from test_loop import FREQUENCY, probe_runs, two_pole

CASES = Path(__file__).parent / "cases"


def write_columns(path, time, *columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table)


def staircase(periods=80, distortion=-70.0, kick=0.0):
    """Track in the first half of each period, hold in the second; the next stage samples at 99 ns.

    `kick` is added to the held differential output once the next stage's switch has opened.
    """
    period = 100e-9
    time = np.arange(0, periods * period, 0.5e-9)
    phase_time = time % period
    # the held value of period k changes during track, well away from the edges
    index = ((time - 25e-9) // period).astype(int)
    sampling = np.where((phase_time >= 52e-9) & (phase_time < 99e-9), 1.8, 0.0)
    held = 0.3 * np.sin(2 * np.pi * 7 * index / 64)
    held += 0.3 * 10 ** (distortion / 20) * np.sin(2 * np.pi * 21 * index / 64)
    held += np.where(phase_time >= 99e-9, kick * np.sign(held), 0.0)
    # ready rises at the end of the eighth hold, as the sequencer raises it after a release at 100 ns
    ready = np.where(time >= 900e-9, 1.8, 0.0)
    return time, sampling, 0.9 + held / 2, 0.9 - held / 2, ready


def test_sample_reads_held_record(tmp_path, capsys):
    write_columns(tmp_path / "sample.txt", *staircase())
    post.sample(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(70.0, abs=0.05)
    assert float(figures["held_amplitude_v"]) == pytest.approx(0.3, rel=1e-3)


def test_sample_reads_ahead_of_next_stage_kick(tmp_path, capsys):
    write_columns(tmp_path / "sample.txt", *staircase(kick=0.03))
    post.sample(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(70.0, abs=0.05)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_sample_reads_common_mode_settling(tmp_path, capsys, drift):
    time, sampling, outp, outn, ready = staircase()
    # a decaying common-mode error; the record's first hold is read at 1698.25 ns, its last at 7998.25 ns
    common = drift * np.exp(1.0 - time / 1e-6)
    write_columns(tmp_path / "sample.txt", time, sampling, outp + common, outn + common, ready)
    post.sample(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    first_less_last = float(figures["cm_first_less_last_mv"])
    expected = drift * 1e3 * (np.exp(1 - 1.69825) - np.exp(1 - 7.99825))
    assert first_less_last == pytest.approx(expected, rel=1e-3)
    assert float(figures["cm_settle_mv"]) == pytest.approx(abs(first_less_last))


def test_sample_needs_warm_up(tmp_path):
    write_columns(tmp_path / "sample.txt", *staircase(periods=70))
    with pytest.raises(MeasurementError, match="held samples"):
        post.sample(tmp_path)


def test_sample_refuses_record_before_ready(tmp_path, capsys):
    # 73 periods hold exactly 64 samples after ready rose at 900 ns; one period less reaches back before it
    write_columns(tmp_path / "sample.txt", *staircase(periods=73))
    post.sample(tmp_path)
    assert "sfdr_db" in capsys.readouterr().out
    write_columns(tmp_path / "sample.txt", *staircase(periods=72))
    with pytest.raises(MeasurementError, match="ready is low at 1 of the 64 recorded samples, the first at 898.2 ns"):
        post.sample(tmp_path)


def test_sample_refuses_ready_dropping(tmp_path):
    time, sampling, outp, outn, ready = staircase()
    ready[(time > 5000e-9) & (time < 5200e-9)] = 0.0
    write_columns(tmp_path / "sample.txt", time, sampling, outp, outn, ready)
    with pytest.raises(MeasurementError, match="ready is low at 2 "):
        post.sample(tmp_path)


def test_sample_needs_ready_column(tmp_path):
    time, sampling, outp, outn, _ = staircase()
    write_columns(tmp_path / "sample.txt", time, sampling, outp, outn)
    with pytest.raises(MeasurementError, match="columns"):
        post.sample(tmp_path)


def step_waveforms(tau_reset=1e-9, tau_step=2e-9, tau_rail=3e-9, kick=2e-3, step=1.2):
    """Three long holds, the second with a step at 1000 ns; the next stage samples 2 ns before each ends."""
    time = np.arange(0, 2100e-9, 0.05e-9)
    phase = np.zeros_like(time)
    sampling = np.full_like(time, 1.8)
    inject = np.where((time >= 1000e-9) & (time < 1000.5e-9), 1.0, 0.0)
    differential = np.zeros_like(time)
    holds = [(100e-9, 650e-9), (700e-9, 1450e-9), (1500e-9, 2050e-9)]
    for start, end in holds:
        phase[(time >= start) & (time < end)] = 1.8
        after_sample = (time >= end - 2e-9) & (time < end)
        sampling[after_sample] = 0.0
    segments = [(100e-9, 650e-9, 0.0, 0.6, tau_reset), (700e-9, 1000e-9, 0.0, -0.6, 0.5e-9),
                (1000e-9, 1450e-9, -0.6, step - 0.6, tau_step), (1500e-9, 2050e-9, -1.3, -0.6, tau_rail)]
    for start, end, begin, target, tau in segments:
        inside = (time >= start) & (time < end)
        differential[inside] = target + (begin - target) * np.exp(-(time[inside] - start) / tau)
    differential[sampling == 0.0] += kick
    sources = [0.3 + 1e-3 * differential, 0.3 - 0.5e-3 * differential, 1.5 + 0.2e-3 * differential, np.full_like(time, 1.5)]
    return time, phase, sampling, inject, 0.9 + differential / 2, 0.9 - differential / 2, *sources


def run_step(folder, capsys, *columns, show="show_ota.txt"):
    write_columns(folder / "step.txt", *columns)
    (folder / "show_step.txt").write_text((CASES / show).read_text())
    post.step(folder)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("taus", [(1e-9, 2e-9, 3e-9), (3e-9, 1e-9, 2e-9), (2e-9, 3e-9, 1e-9)])
def test_step_reads_each_hold(tmp_path, capsys, taus):
    figures = run_step(tmp_path, capsys, *step_waveforms(*taus))
    for name, tau, size in zip(("settle_reset_ns", "settle_ns", "overload_ns"), taus, (0.6, 1.2, 0.7)):
        assert float(figures[name]) == pytest.approx(tau * 1e9 * np.log(size / 0.6e-3), rel=5e-3)
    assert float(figures["step_v"]) == pytest.approx(1.2, abs=1e-5)
    assert float(figures["boost_shift_mv"]) == pytest.approx(1.2, rel=1e-3)
    assert float(figures["step_margin_v"]) == pytest.approx(0.1)


def test_step_ignores_kick_after_sampling(tmp_path, capsys):
    figures = run_step(tmp_path, capsys, *step_waveforms(kick=5e-3))
    assert float(figures["settle_ns"]) == pytest.approx(2 * np.log(1.2 / 0.6e-3), rel=5e-3)
    assert float(figures["held_positive_v"]) == pytest.approx(0.6, abs=1e-5)


@pytest.mark.parametrize("step", [0.6, 1.4])
def test_step_must_be_full_scale(tmp_path, capsys, step):
    with pytest.raises(MeasurementError, match="not from -FS"):
        run_step(tmp_path, capsys, *step_waveforms(step=step))


def test_step_refuses_device_out_of_saturation(tmp_path, capsys):
    with pytest.raises(MeasurementError, match="xcore.xm8.*out of saturation"):
        run_step(tmp_path, capsys, *step_waveforms(), show="show_step_triode.txt")


def test_step_needs_operating_point(tmp_path):
    write_columns(tmp_path / "step.txt", *step_waveforms())
    with pytest.raises(MeasurementError, match="show_step.txt"):
        post.step(tmp_path)


def test_step_needs_three_long_holds(tmp_path, capsys):
    time, phase, *rest = step_waveforms()
    phase[time > 1490e-9] = 0.0
    with pytest.raises(MeasurementError, match="long holds"):
        run_step(tmp_path, capsys, time, phase, *rest)


def test_step_needs_one_step(tmp_path, capsys):
    time, phase, sampling, inject, *rest = step_waveforms()
    inject[:] = 0.0
    inject[(time >= 1200e-9) & (time < 1200.5e-9)] = 1.0
    inject[(time >= 1300e-9) & (time < 1300.5e-9)] = 1.0
    with pytest.raises(MeasurementError, match="one step"):
        run_step(tmp_path, capsys, time, phase, sampling, inject, *rest)


def test_step_needs_sampling_edge(tmp_path, capsys):
    time, phase, sampling, *rest = step_waveforms()
    sampling[:] = 1.8
    with pytest.raises(MeasurementError, match="never samples"):
        run_step(tmp_path, capsys, time, phase, sampling, *rest)


def test_main_reports_errors(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sample"]) == 1
    assert "error" in capsys.readouterr().err
    assert post.main(["post", "nothing"]) == 2


def write_complex(path, frequency, *vectors):
    np.savetxt(path, np.column_stack([part for vector in vectors for part in (frequency, vector.real, vector.imag)]))


def probed_loop(second):
    """The amplifier of test_loop between a 200 ohm, 1 nH source and a 10 kohm, 1 pF load."""
    s = 2j * np.pi * FREQUENCY
    load, source = 1 / (1e-4 + s * 1e-12), 200 + s * 1e-9
    return two_pole(second=second), load, source


def write_probe_runs(folder, config, mode, second):
    v_load, v_driver, i_probe = probe_runs(*probed_loop(second))
    sign = -1 if mode == "dm" else 1
    write_complex(folder / f"{config}_{mode}_v.txt", FREQUENCY, v_load / 2, sign * v_load / 2, v_driver / 2, sign * v_driver / 2)
    write_complex(folder / f"{config}_{mode}_i.txt", FREQUENCY, i_probe, sign * i_probe)


def true_margin(second):
    amplifier, load, source = probed_loop(second)
    return phase_margin(FREQUENCY, amplifier * load / (load + source))[0]


@pytest.mark.parametrize("hold_pole, track_pole", [(1e9, 100e6), (100e6, 1e9)])
def test_hold_ac_takes_worse_cm_margin(tmp_path, capsys, hold_pole, track_pole):
    for config in ("hold", "hold10"):
        write_probe_runs(tmp_path, config, "dm", 300e6)
    write_probe_runs(tmp_path, "hold", "cm", hold_pole)
    write_probe_runs(tmp_path, "track", "cm", track_pole)
    post.hold_ac(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = min(float(figures["pm_hold_cm_deg"]), float(figures["pm_track_cm_deg"]))
    assert float(figures["cm_pm_deg"]) == worst
    assert worst == pytest.approx(true_margin(100e6), abs=0.5)
    assert float(figures["pm_deg"]) == pytest.approx(true_margin(300e6), abs=0.5)


def test_hold_ac_needs_every_run(tmp_path):
    write_probe_runs(tmp_path, "hold", "dm", 300e6)
    with pytest.raises(MeasurementError, match="hold10_dm_v.txt"):
        post.hold_ac(tmp_path)
