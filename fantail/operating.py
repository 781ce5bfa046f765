"""Device operating points from ngspice's `show` listing."""
from pathlib import Path

import numpy as np

from fantail.measure import MeasurementError

OTA = "m.xota."
LEAST_CURRENT = 1e-6


def read_show(path):
    """[(name, {parameter: value})] from `show m : vds vdsat id`; ngspice cuts names to 20 characters."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    devices, block = [], None
    for line in lines:
        words = line.split()
        if not words or line.lstrip().startswith(("BSIM", "MOS")) or ":" in words[0]:
            continue
        if words[0] == "device":
            block = [(name, {}) for name in words[1:]]
            devices.extend(block)
        elif words[0] == "model":
            continue
        elif block is None or len(words) != len(block) + 1:
            raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
        else:
            for (_, values), word in zip(block, words[1:]):
                try:
                    values[words[0]] = float(word)
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable value {word!r}") from None
    for name, values in devices:
        if not {"vds", "vdsat", "id"} <= values.keys():
            raise MeasurementError(f"{path}: {name} lacks vds, vdsat or id")
    if not devices:
        raise MeasurementError(f"{path}: no devices")
    return devices


def least_margin(devices, prefix):
    """(VDS - Vdsat, name) of the conducting device under `prefix` with the least margin, or None."""
    found = [
        (abs(values["vds"]) - abs(values["vdsat"]), name)
        for name, values in devices
        if name.startswith(prefix) and abs(values["id"]) >= LEAST_CURRENT
    ]
    return min(found) if found else None
