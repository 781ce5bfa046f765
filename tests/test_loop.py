import numpy as np
import pytest

from fantail.loop import phase_margin, tian
from fantail.measure import MeasurementError

FREQUENCY = np.logspace(3, 11, 801)


def two_pole(gain=1e4, first=1e4, second=300e6):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain=1e4, first=1e4, second=300e6):
    # solve |T| = 1 on a fine grid, then read the phase there
    f = np.logspace(3, 11, 2_000_001)
    s = 2j * np.pi * f
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), f[k]


def probe_runs(amplifier, load, source):
    """Voltage and current runs of a loop b -> (-A, Zc) -> c -> probe -> b with load Zb at b."""
    ratio = load / source
    v_load = 1 / (1 / ratio + 1 + amplifier)
    v_driver = v_load - 1
    v_current_run = 1 / (1 / load + (1 + amplifier) / source)
    i_probe = 1 - v_current_run / load
    return v_load, v_driver, i_probe


def test_tian_recovers_known_return_ratio():
    s = 2j * np.pi * FREQUENCY
    amplifier = two_pole()
    load = 1 / (1e-4 + s * 1e-12)
    source = 200 + s * 1e-9
    loop = tian(*probe_runs(amplifier, load, source))
    assert np.allclose(loop, amplifier * load / (load + source), rtol=1e-9)


def test_margin_of_two_pole_loop():
    margin, crossing = phase_margin(FREQUENCY, two_pole())
    reference, reference_crossing = expected_margin()
    assert margin == pytest.approx(reference, abs=0.2)
    assert crossing == pytest.approx(reference_crossing, rel=0.01)


@pytest.mark.parametrize("second, ordered", [(100e6, "lower"), (1e9, "higher")])
def test_margin_follows_second_pole(second, ordered):
    margin, _ = phase_margin(FREQUENCY, two_pole(second=second))
    reference, _ = expected_margin(second=second)
    assert margin == pytest.approx(reference, abs=0.2)
    base, _ = phase_margin(FREQUENCY, two_pole())
    assert (margin < base) == (ordered == "lower")


def test_inverted_loop_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole())


@pytest.mark.parametrize("loop, message", [
    (two_pole(gain=0.5), "below unity"),
    (np.full(FREQUENCY.size, 10.0 + 0j), "never falls"),
    (np.r_[two_pole()[:-1], np.nan], "not finite"),
])
def test_bad_loops_fail(loop, message):
    with pytest.raises(MeasurementError, match=message):
        phase_margin(FREQUENCY, loop)
