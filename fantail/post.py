"""Figures of the whole-circuit benches, from the waveforms a deck wrote into $SIGNOFF_DIR.

    python3 -m fantail.post sample    SFDR and SNDR of the held record
    python3 -m fantail.post step      settling of the step in hold, after the short and after a rail
    python3 -m fantail.post hold_ac   phase margins from Tian's probe runs
    python3 -m fantail.post noise     sampled and hold noise by block
    python3 -m fantail.post ota_ac    saturation margins of the OTA at full scale
"""
import os
import sys
from pathlib import Path

import numpy as np

from fantail.loop import phase_margin, tian
from fantail.noise import GROUPS, by_block
from fantail.operating import OTA, least_margin, read_show
from fantail.measure import (
    MeasurementError,
    read_columns,
    rising_edges,
    sample_at,
    settling_time,
    tone_metrics,
)

RECORD = 64
WARM_UP = 8
BAND = 0.6e-3
LONG_HOLD = 400e-9
SAMPLE_LEAD = 0.5e-9
FULL_SCALE = 1.2
STEP_TOLERANCE = 0.05
STEP_SETTLED = 100e-9
STEP_LEAD = 1e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def sampling_instants(time, sampling, lead=SAMPLE_LEAD):
    """Just ahead of each instant when the next stage opens its switch (its control falls)."""
    return rising_edges(time, -sampling, -0.5 * (sampling.max() + sampling.min())) - lead


def recorded_instants(time, sampling, ready, record=RECORD, warm_up=WARM_UP):
    """The last `record` sampling instants, each of which must find `ready` high."""
    instants = sampling_instants(time, sampling)
    if instants.size < record + warm_up:
        raise MeasurementError(f"{instants.size} held samples, need {record + warm_up}")
    instants = instants[-record:]
    low = sample_at(time, ready, instants) < 0.5 * (sampling.max() + sampling.min())
    if low.any():
        raise MeasurementError(f"ready is low at {low.sum()} of the {record} recorded samples, the first at {instants[low][0] * 1e9:.1f} ns")
    return instants


def sample(folder):
    time, (sampling, outp, outn, ready) = read_columns(folder / "sample.txt", 4)
    instants = recorded_instants(time, sampling, ready)
    held = sample_at(time, outp - outn, instants)
    common = sample_at(time, (outp + outn) / 2, instants)
    print(f"cm_first_less_last_mv = {(common[0] - common[-1]) * 1e3:.4f}")
    print(f"cm_settle_mv = {abs(common[0] - common[-1]) * 1e3:.4f}")
    metrics = tone_metrics(held)
    np.savetxt(folder / "held.txt", held)
    print(f"held_amplitude_v = {metrics['amplitude']:.6g}")
    print(f"sfdr_db = {metrics['sfdr_db']:.4f}")
    print(f"sndr_db = {metrics['sndr_db']:.4f}")
    for order, level in sorted(metrics["harmonics_dbc"].items()):
        print(f"harmonic{order}_dbc = {level:.2f}")


def long_holds(time, phase, threshold, least=LONG_HOLD):
    """(start, end) of every high stretch of `phase` that lasts at least `least`."""
    high = phase > threshold
    starts = rising_edges(time, phase, threshold)
    ends = rising_edges(time, -phase, -threshold)
    holds = []
    for start in starts:
        later = ends[ends > start]
        end = later[0] if later.size else (time[-1] if high[-1] else None)
        if end is not None and end - start >= least:
            holds.append((start, end))
    return holds


def step(folder):
    time, (phase, sampling, inject, outp, outn, *sources) = read_columns(folder / "step.txt", 9)
    holds = long_holds(time, phase, 0.5 * (phase.max() + phase.min()))
    if len(holds) != 3:
        raise MeasurementError(f"{len(holds)} long holds, expected 3 (after the short, the step, after the rail)")

    # each hold ends where the next stage samples it, ahead of its own switch's kick
    instants = sampling_instants(time, sampling)
    ends = []
    for start, end in holds:
        inside = instants[(instants > start) & (instants < end)]
        if inside.size == 0:
            raise MeasurementError(f"the next stage never samples the hold from {start * 1e9:.1f} ns")
        ends.append(inside[-1])

    injections = rising_edges(time, inject, 0.5 * (inject.max() + inject.min()))
    step_start = holds[1][0]
    if injections.size != 1 or not step_start + STEP_SETTLED < injections[0] < ends[1]:
        raise MeasurementError("expected one step, well inside the second long hold")
    before = injections[0] - STEP_LEAD

    differential = outp - outn
    negative, positive = sample_at(time, differential, [before, ends[1]])
    print(f"held_negative_v = {negative:.6f}")
    print(f"held_positive_v = {positive:.6f}")
    print(f"step_v = {positive - negative:.6f}")
    if abs(negative + FULL_SCALE / 2) > STEP_TOLERANCE * FULL_SCALE or abs(positive - negative - FULL_SCALE) > STEP_TOLERANCE * FULL_SCALE:
        raise MeasurementError(f"the step runs from {negative:.3f} V by {positive - negative:.3f} V, not from -FS by {FULL_SCALE} V")

    margin = least_margin(read_show(folder / "show_step.txt"), OTA)
    if margin is None:
        raise MeasurementError("show_step.txt: no conducting device of the OTA")
    print(f"step_margin_v = {margin[0]:.4f}")
    if margin[0] <= 0:
        raise MeasurementError(f"{margin[1]} is out of saturation before the step, so it is not a step in hold")

    cases = (("settle_reset_ns", holds[0][0], ends[0]), ("settle_ns", injections[0], ends[1]), ("overload_ns", holds[2][0], ends[2]))
    for name, start, end in cases:
        window = time <= end
        print(f"{name} = {settling_time(time[window], differential[window], start, BAND) * 1e9:.4f}")

    shifts = [abs(np.diff(sample_at(time, node, [before, ends[1]]))[0]) for node in sources]
    print(f"boost_shift_mv = {max(shifts) * 1e3:.4f}")


def read_complex(path, columns):
    """A wrdata file of complex AC vectors: frequency, then each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 3 * columns or table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape} values, expected rows of {3 * columns}")
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(columns)]
    return table[:, 0], vectors


def probe_loop(folder, config, mode):
    """Loop gain of one configuration from its voltage run and current run."""
    frequency, (outp, outn, driver_p, driver_n) = read_complex(folder / f"{config}_{mode}_v.txt", 4)
    frequency_i, (probe_p, probe_n) = read_complex(folder / f"{config}_{mode}_i.txt", 2)
    if not np.allclose(frequency, frequency_i):
        raise MeasurementError(f"{config} {mode}: the two runs have different frequencies")
    sign = -1 if mode == "dm" else 1
    # the differential current run injects +1 and -1, so each side carries half the difference
    current = (probe_p + sign * probe_n) / 2
    loop = tian(outp + sign * outn, driver_p + sign * driver_n, current)
    return phase_margin(frequency, loop)


def hold_ac(folder):
    margins = {}
    for config, mode in (("hold", "dm"), ("hold10", "dm"), ("hold", "cm"), ("track", "cm")):
        margin, crossing = probe_loop(folder, config, mode)
        margins[config, mode] = margin
        print(f"pm_{config}_{mode}_deg = {margin:.3f}")
        print(f"fu_{config}_{mode}_mhz = {crossing / 1e6:.3f}")
    print(f"pm_deg = {margins['hold', 'dm']:.3f}")
    print(f"pm_deg_10x = {margins['hold10', 'dm']:.3f}")
    print(f"cm_pm_deg = {min(margins['hold', 'cm'], margins['track', 'cm']):.3f}")


def noise(folder):
    netlists = (folder / "run.sp", folder / "cells.spice")
    for part, name in (("sampled", "track_devices.txt"), ("hold", "hold_devices.txt")):
        total, groups = by_block(folder / name, *netlists)
        for group in GROUPS:
            print(f"{part}_{group}_uv = {groups[group] * 1e6:.3f}")


def ota_ac(folder):
    """Least VDS - Vdsat of the OTA's devices at -FS (common mode low) and +FS (common mode high)."""
    worst = []
    for point in ("low", "high"):
        devices = read_show(folder / f"show_{point}.txt")
        for part, prefix in (("core", OTA + "xcore"), ("booster", OTA + "xboost"), ("ota", OTA)):
            found = least_margin(devices, prefix)
            if found is None:
                if part == "ota":
                    raise MeasurementError(f"show_{point}.txt: no conducting device of the OTA")
                continue
            margin, name = found
            print(f"{part}_margin_v_{point} = {margin:.4f}")
            if part == "ota":
                print(f"note: least margin at {point} in {name}")
                worst.append(margin)
    print(f"stack_margin_v = {min(worst):.4f}")


BENCHES = {"sample": sample, "step": step, "hold_ac": hold_ac, "noise": noise, "ota_ac": ota_ac}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m fantail.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
