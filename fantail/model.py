"""System model of the track-and-hold, fitted to block simulations at one corner."""
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

from fantail.loop import phase_margin, tian
from fantail.measure import MeasurementError, read_columns, tone_metrics
from fantail.post import read_complex

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# circuit and record, as bench/sample.sp has them
SAMPLE_RATE = 10e6
SOURCE_RESISTANCE = 50.0
INPUT_COMMON_MODE = 0.9
AMPLITUDE = 0.3
RECORD = 64
TONE_BIN = 7
LONG_RECORD = 4096
LONG_TONE_BIN = 449
NOISE_SEED = 1

# the next stage samples about 47 ns after p2 rises (its switch is on from 52 to 99 ns of the period)
HOLD_TIME = 47e-9

# tracking is solved over the last stretch of track, this many of the input network's slowest
# time constants long
TRACK_SPAN = 40

MECHANISMS = ("tracking", "gain", "settling", "noise")
TRANSFER_ORDER = 5


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the block simulations, in SI units.

    `transfer` gives the OTA's differential input against its differential output as polynomial
    coefficients, lowest order first. `transconductance` and `slew_current` are the slope at zero
    and the limit of half the output current difference against the differential input."""
    transfer: tuple
    beta: float
    crossover_hz: float
    phase_margin_deg: float
    transconductance: float
    slew_current: float
    gate_voltage: tuple
    gate_resistance: tuple
    gate_resistance_n: tuple
    series_resistance: float
    track_capacitance: float
    sampling_capacitance: float
    hold_noise: float
    temperature: float


# mechanisms

def track(instants, frequency, amplitude, resistance, capacitance, common_mode=INPUT_COMMON_MODE):
    """Differential voltage on the two sampling capacitors at each instant, for a sine input.

    Each side follows C dv/dt = (vin - v)/R(v), where R is the whole series resistance of the
    input network at the capacitor's voltage; the sides carry the tone in opposite phase.
    `resistance` is one function for both sides or a pair (positive side, negative side)."""
    instants = np.asarray(instants, dtype=float)
    count = instants.size
    positive, negative = resistance if isinstance(resistance, tuple) else (resistance, resistance)
    omega = 2 * np.pi * frequency
    signs = np.concatenate([np.ones_like(instants), -np.ones_like(instants)])
    ends = np.concatenate([instants, instants])

    probe = common_mode + amplitude * np.linspace(-1, 1, 41)
    span = TRACK_SPAN * capacitance * max(np.max(positive(probe)), np.max(negative(probe)))

    def source(t):
        return common_mode + signs * amplitude * np.sin(omega * (ends - span + t))

    def slope(t, v):
        series = np.concatenate([positive(v[:count]), negative(v[count:])])
        return (source(t) - v) / (series * capacitance)

    solution = solve_ivp(slope, (0.0, span), source(0.0), method="RK45", rtol=1e-11, atol=1e-13)
    if not solution.success:
        raise ModelError(f"tracking did not solve: {solution.message}")
    held = solution.y[:, -1]
    return held[:count] - held[count:]


def static_output(sampled, transfer, beta, iterations=30):
    """Held output y from y + f(y)/beta = x, where f(y) is the OTA input that holds output y."""
    sampled = np.asarray(sampled, dtype=float)
    polynomial = np.polynomial.Polynomial(transfer)
    derivative = polynomial.deriv()
    output = sampled.copy()
    for _ in range(iterations):
        residual = output + polynomial(output) / beta - sampled
        output = output - residual / (1 + derivative(output) / beta)
    if np.max(np.abs(output + polynomial(output) / beta - sampled)) > 1e-12:
        raise ModelError("the static transfer has no solution at some held value")
    return output


def settle(target, start, duration, crossover_hz, phase_margin_deg, transconductance, slew_current, beta):
    """Output of the hold loop after `duration`, from `start` towards `target`.

    The loop crosses over at crossover_hz, and a second pole sets its phase margin. The OTA
    drives its load with I*tanh(G*vid/I), so it slews at its slew current for large errors."""
    target = np.asarray(target, dtype=float)
    start = np.broadcast_to(np.asarray(start, dtype=float), target.shape)
    count = target.size
    omega = 2 * np.pi * crossover_hz
    if phase_margin_deg >= 90:
        pole = None
    elif phase_margin_deg > 0:
        pole = omega * math.tan(math.radians(phase_margin_deg))
    else:
        raise ModelError(f"phase margin of {phase_margin_deg} degrees")
    # load from the crossover: omega = 2*G*beta/C
    load = 2 * transconductance * beta / omega

    def drive(error):
        return 2 * slew_current * np.tanh(transconductance * beta * error / slew_current) / load

    def slope(t, state):
        output, delayed = state[:count], state[count:]
        error = target - output
        if pole is None:
            return np.concatenate([drive(error), np.zeros(count)])
        return np.concatenate([drive(delayed), pole * (error - delayed)])

    initial = np.concatenate([start, np.zeros(count)])
    solution = solve_ivp(slope, (0.0, duration), initial, method="RK45", rtol=1e-10, atol=1e-13)
    if not solution.success:
        raise ModelError(f"settling did not solve: {solution.message}")
    return solution.y[:count, -1]


def sampled_noise(temperature, capacitance, beta):
    """kT/C of both sampling capacitors, referred to the held differential output."""
    return math.sqrt(2 * BOLTZMANN * temperature / (beta * capacitance))


def noise_rms(parameters):
    sampled = sampled_noise(parameters.temperature, parameters.sampling_capacitance, parameters.beta)
    return math.hypot(sampled, parameters.hold_noise)


def gate_resistance(parameters):
    """Series resistance of each side's input network against the capacitor's voltage."""
    low, high = parameters.gate_voltage[0], parameters.gate_voltage[-1]
    functions = []
    for values in (parameters.gate_resistance, parameters.gate_resistance_n):
        spline = CubicSpline(parameters.gate_voltage, values)

        # the solver's trial steps may overshoot the sweep a little, so they are clipped to it
        def resistance(voltage, spline=spline):
            return parameters.series_resistance + spline(np.clip(voltage, low, high))

        functions.append(resistance)
    return tuple(functions)


def hold_record(parameters, count, tone_bin, amplitude=AMPLITUDE, mechanisms=MECHANISMS, seed=NOISE_SEED):
    """Held differential output of a coherent record with the chosen mechanisms."""
    unknown = set(mechanisms) - set(MECHANISMS)
    if unknown:
        raise ModelError(f"unknown mechanisms {sorted(unknown)}")
    frequency = tone_bin * SAMPLE_RATE / count
    instants = np.arange(count) / SAMPLE_RATE

    if "tracking" in mechanisms:
        low, high = parameters.gate_voltage[0], parameters.gate_voltage[-1]
        if not (low <= INPUT_COMMON_MODE - amplitude and INPUT_COMMON_MODE + amplitude <= high):
            raise ModelError(f"an input of {amplitude} V a side leaves the gate's sweep ({low} to {high} V)")
        sampled = track(instants, frequency, amplitude, gate_resistance(parameters), parameters.track_capacitance)
    else:
        sampled = 2 * amplitude * np.sin(2 * np.pi * frequency * instants)

    if "gain" in mechanisms:
        held = static_output(sampled, parameters.transfer, parameters.beta)
    else:
        held = sampled.copy()

    if "settling" in mechanisms:
        # the outputs are shorted in track, so every hold starts from zero
        settled = settle(
            sampled, 0.0, HOLD_TIME, parameters.crossover_hz, parameters.phase_margin_deg,
            parameters.transconductance, parameters.slew_current, parameters.beta,
        )
        held = held + (settled - sampled)

    if "noise" in mechanisms:
        held = held + np.random.default_rng(seed).normal(0.0, noise_rms(parameters), count)
    return held


# block simulations

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def simulate(deck, folder, header, netlist, extra=()):
    """Run bench/`deck` on the corner's header and netlist in `folder`; its printed figures."""
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    run = [lines[0], f".include {header}", f".include {netlist}", *extra, *body]
    stem = Path(deck).stem
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / f"{stem}.sp").write_text("\n".join(run) + "\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{deck}: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"ngspice exit status {result.returncode}"
        raise ModelError(f"{deck}: {reason} (see {folder / (stem + '.log')})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise ModelError(f"{deck} printed no {name}")
    return figures[name]


def subcircuit_lines(netlist, cell):
    """Lines of one subcircuit, continuation lines joined."""
    joined, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and joined and inside:
            joined[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside = True
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            joined.append(raw)
    if not joined:
        raise ModelError(f"{netlist}: no subcircuit {cell}")
    return joined


def plate_capacitors(netlist):
    """(W, L, is the sampling capacitor) of each MIM capacitor on the sampler's plate_p."""
    found = []
    for line in subcircuit_lines(netlist, "fantail_sampler"):
        words = line.split()
        if len(words) < 4 or "cap_mim" not in words[3].lower() or "plate_p" not in (words[1], words[2]):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise ModelError(f"{netlist}: no W and L on {words[0]}") from None
        found.append((width, length, "sump" in (words[1], words[2]), words[3]))
    if not any(sampling for _, _, sampling, _ in found):
        raise ModelError(f"{netlist}: no capacitor between sump and plate_p")
    return found


def capacitor_copies(netlist):
    lines = []
    for index, (width, length, sampling, model) in enumerate(plate_capacitors(netlist)):
        lines.append(f"XCcopy{index} read_plate 0 {model} W={width} L={length}")
        if sampling:
            lines.append(f"XCcopy{index}_cs read_cs 0 {model} W={width} L={length}")
    return lines


def read_transfer(folder):
    outputs, inputs = [], []
    for name in ("ota_transfer_up.txt", "ota_transfer_down.txt"):
        _, (output, held_input) = read_columns(folder / name, 2)
        outputs.append(output)
        inputs.append(held_input)
    return np.concatenate(outputs), np.concatenate(inputs)


def fit_transfer(output, held_input, order=TRANSFER_ORDER):
    """Polynomial (lowest order first) of the OTA input against its output, fitted in least squares."""
    output, held_input = np.asarray(output, dtype=float), np.asarray(held_input, dtype=float)
    if output.size < order + 2:
        raise ModelError(f"{output.size} points for a transfer of order {order}")
    fit = np.polynomial.Polynomial.fit(output, held_input, order)
    return tuple(fit.convert().coef)


def read_current(folder):
    inputs, currents = [], []
    for name in ("ota_current_up.txt", "ota_current_down.txt"):
        _, (vid, current) = read_columns(folder / name, 2)
        inputs.append(vid)
        currents.append(current)
    vid, current = np.concatenate(inputs), np.concatenate(currents)
    order = np.argsort(vid)
    return vid[order], current[order]


def transconductance_and_slew(vid, current):
    """Slope at zero input and the largest current, of half the output current difference."""
    near = np.argsort(np.abs(vid))[:3]
    slope = np.polyfit(vid[near], current[near], 1)[0]
    largest = float(np.max(np.abs(current)))
    if slope <= 0 or largest <= 0:
        raise ModelError("the OTA's output current does not follow its input")
    ends = [np.polyfit(vid[part], current[part], 1)[0] for part in (slice(0, 2), slice(-2, None))]
    if max(abs(end) for end in ends) > 0.05 * slope:
        raise ModelError("the input sweep does not reach the OTA's slew current")
    return float(slope), largest


def read_loop(folder):
    frequency, (outp, outn, driver_p, driver_n, sump, sumn) = read_complex(folder / "hold_dm_v.txt", 6)
    frequency_i, (probe_p, probe_n) = read_complex(folder / "hold_dm_i.txt", 2)
    if not np.allclose(frequency, frequency_i):
        raise ModelError("the loop's two probe runs have different frequencies")
    loop = tian(outp - outn, driver_p - driver_n, (probe_p - probe_n) / 2)
    margin, crossover = phase_margin(frequency, loop)
    # feedback factor at 1 MHz: above the DC paths' corner, far below the crossover
    divider = np.abs((sump - sumn) / (outp - outn))
    beta = float(np.interp(6.0, np.log10(frequency), divider))
    if not 0 < beta < 1:
        raise ModelError(f"feedback factor {beta} out of range")
    return margin, crossover, beta


def read_gate(folder):
    voltage, (positive, negative, top) = read_columns(folder / "sampler_ron.txt", 3)
    if min(positive.min(), negative.min(), top.min()) <= 0:
        raise ModelError("a switch reads a resistance that is not positive")
    return voltage, positive, negative, float(np.median(top))


def block_parameters(folder, header, netlist, temperature):
    """Run the block benches and fit the model's parameters."""
    sampler = simulate("model_sampler.sp", folder, header, netlist, capacitor_copies(netlist))
    voltage, positive, negative, top = read_gate(folder)

    ota = simulate("model_ota.sp", folder, header, netlist)
    figure(ota, "ota_out_error_mv", "model_ota.sp")
    transfer = fit_transfer(*read_transfer(folder))
    transconductance, slew_current = transconductance_and_slew(*read_current(folder))

    hold = simulate("model_hold.sp", folder, header, netlist)
    margin, crossover, beta = read_loop(folder)

    return Parameters(
        transfer=transfer,
        beta=beta,
        crossover_hz=crossover,
        phase_margin_deg=margin,
        transconductance=transconductance,
        slew_current=slew_current,
        gate_voltage=tuple(voltage),
        gate_resistance=tuple(positive),
        gate_resistance_n=tuple(negative),
        series_resistance=SOURCE_RESISTANCE + top,
        track_capacitance=figure(sampler, "plate_pf", "model_sampler.sp") * 1e-12,
        sampling_capacitance=figure(sampler, "cs_pf", "model_sampler.sp") * 1e-12,
        hold_noise=figure(hold, "hold_noise_uv", "model_hold.sp") * 1e-6,
        temperature=temperature + 273.15,
    )


def print_parameters(parameters):
    transfer = parameters.transfer
    print(f"dc_gain_db = {20 * math.log10(1 / transfer[1]):.3f}")
    print(f"beta = {parameters.beta:.5f}")
    print(f"crossover_mhz = {parameters.crossover_hz / 1e6:.3f}")
    print(f"phase_margin_deg = {parameters.phase_margin_deg:.3f}")
    print(f"transconductance_ms = {parameters.transconductance * 1e3:.4f}")
    print(f"slew_current_ua = {parameters.slew_current * 1e6:.2f}")
    for side, values in (("p", parameters.gate_resistance), ("n", parameters.gate_resistance_n)):
        print(f"gate_{side}_resistance_min_ohm = {min(values):.3f}")
        print(f"gate_{side}_resistance_max_ohm = {max(values):.3f}")
    print(f"series_resistance_ohm = {parameters.series_resistance:.3f}")
    print(f"track_capacitance_pf = {parameters.track_capacitance * 1e12:.4f}")
    print(f"sampling_capacitance_pf = {parameters.sampling_capacitance * 1e12:.4f}")
    sampled = sampled_noise(parameters.temperature, parameters.sampling_capacitance, parameters.beta)
    print(f"sampled_noise_uv = {sampled * 1e6:.3f}")
    print(f"hold_noise_uv = {parameters.hold_noise * 1e6:.3f}")


def figures(parameters):
    """The model's figures: the 64-sample record without noise, the long record with it."""
    quiet = [m for m in MECHANISMS if m != "noise"]
    short = tone_metrics(hold_record(parameters, RECORD, TONE_BIN, mechanisms=quiet))
    long_quiet = tone_metrics(hold_record(parameters, LONG_RECORD, LONG_TONE_BIN, mechanisms=quiet))
    long_noisy = tone_metrics(hold_record(parameters, LONG_RECORD, LONG_TONE_BIN))
    result = {
        "sfdr_db": short["sfdr_db"],
        "sndr_db": short["sndr_db"],
        "sfdr_long_db": long_quiet["sfdr_db"],
        "sndr_long_db": long_noisy["sndr_db"],
    }
    for order in (2, 3, 5):
        result[f"harmonic{order}_dbc"] = short["harmonics_dbc"][order]
    # each mechanism alone on the 64-sample record, to show which one sets the SFDR
    for mechanism in quiet:
        alone = tone_metrics(hold_record(parameters, RECORD, TONE_BIN, mechanisms=(mechanism,)))
        result[f"sfdr_{mechanism}_only_db"] = alone["sfdr_db"]
    return result


def corner_parameters():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not (folder and header and netlist and temperature):
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    return block_parameters(Path(folder), header, netlist, float(temperature))


def save_parameters(parameters, path):
    path.write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load_parameters(path):
    try:
        values = json.loads(Path(path).read_text())
        return Parameters(**{key: tuple(value) if isinstance(value, list) else value for key, value in values.items()})
    except (OSError, ValueError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None


# sweep for the datasheet: tone bins of the long record, prime, from 0.1 MHz to just under fs/2
SWEEP_BINS = (41, 127, 449, 919, 1471, 1987, 2039)
SWEEP_LEVELS_DBFS = (-20, -12, -6, -3, -1, 0)


def sweep(parameters):
    rows = []
    for tone_bin in SWEEP_BINS:
        for level in SWEEP_LEVELS_DBFS:
            amplitude = AMPLITUDE * 10 ** (level / 20)
            quiet = tone_metrics(hold_record(parameters, LONG_RECORD, tone_bin, amplitude, MECHANISMS[:-1]))
            noisy = tone_metrics(hold_record(parameters, LONG_RECORD, tone_bin, amplitude))
            rows.append({
                "frequency_mhz": tone_bin * SAMPLE_RATE / LONG_RECORD / 1e6,
                "level_dbfs": level,
                "sfdr_db": quiet["sfdr_db"],
                "hd3_dbc": quiet["harmonics_dbc"][3],
                "hd5_dbc": quiet["harmonics_dbc"][5],
                "sndr_db": noisy["sndr_db"],
            })
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("model: git could not name the commit of the sweep")
    return result.stdout.strip()


def write_sweep(parameters, rows, document, source):
    table = document.with_suffix(".csv")
    generated = "generated by make model_sweep (fantail/model.py)"
    columns = list(rows[0])
    lines = [f"# {generated}", ",".join(columns)]
    lines += [",".join(f"{row[name]:.4f}".rstrip("0").rstrip(".") for name in columns) for row in rows]
    table.write_text("\n".join(lines) + "\n")

    noise = noise_rms(parameters) * 1e6
    text = [
        f"<!-- {generated}; do not edit -->",
        "# Model sweep",
        "",
        "The system model's SFDR and SNDR at tt against input frequency and level, each a coherent",
        f"record of {LONG_RECORD} samples at {SAMPLE_RATE / 1e6:g} MS/s. Full scale (0 dBFS) is 1.2 Vpp differential.",
        f"SFDR and the harmonics are read without noise, and SNDR with {noise:.1f} uV rms of noise",
        "(kT/C of the sampling capacitors and the hold noise from .noise, an estimate), drawn from a",
        "fixed seed. The parameters come from the block simulations of",
        f"`{source}` at commit {commit()}, with the OTA core from its extracted layout.",
        "Values are from the model, not the transistors. The CSV beside this file has the same rows.",
        "",
        "| fin (MHz) | Level (dBFS) | SFDR (dB) | HD3 (dBc) | HD5 (dBc) | SNDR (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        text.append(
            f"| {row['frequency_mhz']:.4f} | {row['level_dbfs']} | {row['sfdr_db']:.2f} | "
            f"{row['hd3_dbc']:.2f} | {row['hd5_dbc']:.2f} | {row['sndr_db']:.2f} |"
        )
    document.write_text("\n".join(text) + "\n")


USAGE = """usage: python3 -m fantail.model
       python3 -m fantail.model sweep FOLDER DOC RUN

The first runs the block simulations in $SIGNOFF_DIR and prints the model's figures. The second
writes SFDR and SNDR against frequency and level into DOC and a CSV beside it, from the parameters
that the command RUN left in FOLDER."""


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "sweep":
            parameters = load_parameters(Path(argv[2]) / "parameters.json")
            write_sweep(parameters, sweep(parameters), Path(argv[3]), argv[4])
            return 0
        if len(argv) != 1:
            print(USAGE, file=sys.stderr)
            return 2
        parameters = corner_parameters()
        save_parameters(parameters, Path(os.environ["SIGNOFF_DIR"]) / "parameters.json")
        print_parameters(parameters)
        for name, value in figures(parameters).items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            print(f"{name} = {value:.4f}")
    except (ModelError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
