"""Noise by block, from the per-device totals of an ngspice .noise run."""
import re
from pathlib import Path

import numpy as np

from fantail.measure import MeasurementError

SUFFIXES = ("_thermal", "_1overf")

CORE_GATES = {
    "inp": "input_pair",
    "inn": "input_pair",
    "vbp_tail": "tail",
    "vbn": "sinks",
    "gn_p": "ncas",
    "gn_n": "ncas",
    "gp_p": "pcas",
    "gp_n": "pcas",
    "vbp": "sources",
    "cmfb": "sources",
}
BOOSTER_N_NETS = {"vref_n", "vbn_boost", "xn_p", "xn_n"}
BOOSTER_P_NETS = {"vref_p", "vbp_boost", "xp_p", "xp_n"}
BLOCKS = {"xbias": "bias", "xcmfb": "cmfb", "xclk": "logic"}
GROUPS = (
    "input_pair", "tail", "sinks", "ncas", "pcas", "sources", "core_other", "booster_n",
    "booster_p", "flip_switches", "sampler_other", "cmfb", "bias", "logic", "bench",
)
OTA_GROUPS = GROUPS[:9]
SAMPLING_NETWORK = ("flip_switches", "sampler_other", "bench")

BOLTZMANN = 1.380649e-23
FLATNESS = 0.01


def read_totals(path):
    """Per-device integrated output noise (V rms) and the total, from `print all` of a noise plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    total, devices = None, {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in {line!r}") from None
        if name == "onoise_total":
            total = number
        elif name.startswith("onoise_total.m."):
            # a MOS total ends in the kit's inner device; its parts (.id, .1overf ...) are left out
            path_part, _, inner = name[len("onoise_total.m."):].rpartition(".")
            if inner.startswith("m") and path_part:
                devices[path_part] = devices.get(path_part, 0.0) + number**2
        elif name.startswith("onoise_total_") and not name.endswith(SUFFIXES):
            # r.x1.xr2.rbody: a part of the kit's resistor x1.xr2; r5: a resistor of the bench
            element = name[len("onoise_total_"):]
            inside = re.fullmatch(r"[a-z]\.(.+)\.[^.]+", element)
            owner = inside.group(1) if inside else element
            devices[owner] = devices.get(owner, 0.0) + number**2
    if total is None:
        raise MeasurementError(f"{path}: no onoise_total")
    if not devices:
        raise MeasurementError(f"{path}: no per-device totals")
    summed = np.sqrt(sum(devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasurementError(f"{path}: device totals add up to {summed:.4g} V, not {total:.4g} V")
    return total, devices


def read_subcircuits(*paths):
    """({name: (ports, [(instance, nodes, model)])}, {top instance: cell}) from SPICE files,
    continuation lines joined."""
    subcircuits, top, current = {}, {}, None
    for path in paths:
        joined = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and joined:
                joined[-1] += " " + raw[1:]
            else:
                joined.append(raw)
        for line in joined:
            words = re.sub(r"'[^']*'", "x", line).split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = (plain[1:], [])
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword[0] in "xmr":
                subcircuits[current][1].append((keyword, plain[:-1], plain[-1]))
            elif current is None and keyword.startswith("x") and plain:
                top[keyword] = plain[-1]
    return subcircuits, top


def device_nets(subcircuits, cell, path):
    """Nets of the device at `path` (x1.x2.xm3) inside `cell`, named as in `cell`."""
    mapping, prefix = {}, ""
    names = path.lower().split(".")
    for depth, name in enumerate(names):
        found = [entry for entry in subcircuits[cell][1] if entry[0] == name]
        if not found:
            raise MeasurementError(f"no instance {name} in {cell}")
        _, nodes, model = found[0]
        nodes = [mapping.get(node, prefix + node) for node in nodes]
        if depth == len(names) - 1 or model not in subcircuits:
            return nodes
        mapping = dict(zip(subcircuits[model][0], nodes))
        prefix += name + "_"
        cell = model
    return nodes


def classify(path, subcircuits, top_cells):
    """Block of one noisy device, from its path in the bench and the nets at its cell's ports."""
    head, _, rest = path.lower().partition(".")
    if head in BLOCKS:
        return BLOCKS[head]
    cell = top_cells.get(head)
    if cell == "fantail_ota" and rest:
        nets = device_nets(subcircuits, cell, rest)
        gate = nets[1] if len(nets) >= 4 else None
        if gate in CORE_GATES:
            return CORE_GATES[gate]
        if "xboost_n" in rest or BOOSTER_N_NETS & set(nets[1:2]) or any(n.startswith("xboost_n") for n in nets):
            return "booster_n"
        if "xboost_p" in rest or BOOSTER_P_NETS & set(nets[1:2]) or any(n.startswith("xboost_p") for n in nets):
            return "booster_p"
        return "core_other"
    if cell == "fantail_sampler" and rest:
        nets = device_nets(subcircuits, cell, rest)
        return "flip_switches" if len(nets) >= 4 and nets[1] in ("p2t", "p2b") else "sampler_other"
    return "bench"


def by_block(totals_path, *netlists):
    """Noise of each block (V rms, in power), for a noise plot printed to `totals_path`."""
    total, devices = read_totals(totals_path)
    subcircuits, top_cells = read_subcircuits(*netlists)
    groups = {path: classify(path, subcircuits, top_cells) for path in devices}
    groups.update(booster_mirrors(groups, subcircuits, top_cells))
    power = dict.fromkeys(GROUPS, 0.0)
    for path, value in devices.items():
        power[groups[path]] += value
    return total, {group: np.sqrt(value) for group, value in power.items()}


def booster_mirrors(groups, subcircuits, top_cells):
    """Devices of an extracted core left in core_other that sit on a booster's inner net.

    In a flat extraction a booster's mirror has only nets that the layout named itself, so it is
    found through the nets that the booster's own input and tail devices touch."""
    named = set(CORE_GATES) | BOOSTER_N_NETS | BOOSTER_P_NETS | {"vdd", "vss", "outp", "outn", "vwell", "tail"}
    inner = {"booster_n": set(), "booster_p": set()}
    nets = {}
    for path, group in groups.items():
        head, _, rest = path.lower().partition(".")
        if top_cells.get(head) != "fantail_ota" or not rest:
            continue
        nets[path] = set(device_nets(subcircuits, "fantail_ota", rest)) - named
        if group in inner:
            inner[group] |= nets[path]
    found = {}
    for path, own in nets.items():
        if groups[path] != "core_other":
            continue
        for group, touched in inner.items():
            if own & touched:
                found[path] = group
                break
    return found


def read_temperature(path):
    """Temperature of a run in kelvin, from the .temp line of its deck."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".temp":
            try:
                return float(words[1]) + 273.15
            except (IndexError, ValueError):
                raise MeasurementError(f"{path}: unreadable {line!r}") from None
    raise MeasurementError(f"{path}: no .temp line")


def flat(frequency, values, name):
    """The value at the lowest frequency, once every point agrees with it within FLATNESS."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"{name}: {values} is not a set of positive figures")
    first = values[np.argmin(frequency)]
    if np.max(np.abs(values / first - 1)) > FLATNESS:
        raise MeasurementError(f"{name} moves with frequency: {values}")
    return first


def node_capacitance(frequency, voltage_p, voltage_n, current_p, current_n):
    """Capacitance of each summing node to everything around it, from opposite AC currents into
    the two nodes while p1e holds them."""
    admittance = (current_p - current_n) / (voltage_p - voltage_n)
    return flat(frequency, admittance.imag / (2 * np.pi * frequency), "summing-node capacitance")


def charge_gain(frequency, outp, outn, current_p, current_n):
    """Held differential output per unit of differential charge on the summing nodes, 1/Cs when
    Cs is flipped around."""
    charge = (current_p - current_n) / (2j * np.pi * frequency)
    return flat(frequency, np.abs((outp - outn) / charge), "charge gain")


def sampled_ktc(capacitance, gain, kelvin):
    """Differential rms output of the charge that both summing nodes freeze when p1e opens.

    Each node keeps a charge of variance kT times its own capacitance, and the two sides are
    independent, so a node of Cs alone gives 2kT/Cs at the output."""
    return gain * np.sqrt(2 * BOLTZMANN * kelvin * capacitance)


def in_power(*values):
    return float(np.sqrt(np.sum(np.square(values))))
