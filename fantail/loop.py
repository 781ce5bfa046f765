"""Loop gain from Tian's two injections, and its phase margin."""
import numpy as np

from fantail.measure import MeasurementError


def tian(v_load, v_driver, i_probe):
    """Return ratio from a voltage run and a current run.

    The probe source points from the driver node to the load node, so that
    v_load - v_driver is the injected voltage in the voltage run. `i_probe` is
    the current through that source, from the load node to the driver node, in
    the current run, where a unit current is injected into the load node.
    """
    v_load, v_driver, i_probe = (np.asarray(x, dtype=complex) for x in (v_load, v_driver, i_probe))
    if np.any(v_load == 0) or np.any(i_probe == 1):
        raise MeasurementError("a probe run gave a degenerate value")
    voltage_ratio = -v_driver / v_load
    current_ratio = i_probe / (1 - i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin and unity-gain frequency at the first downward crossing of |T| = 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.size != loop.size:
        raise MeasurementError("frequency and loop gain differ in length or are too short")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("the loop gain is not finite")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError("the loop has positive feedback at the lowest frequency")

    if magnitude[0] <= 0:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls to unity")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + crossing_phase), float(10 ** log_f)
