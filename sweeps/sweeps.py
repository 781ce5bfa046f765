"""The longer sweeps outside CI, written to doc/sweeps.md with the command that made each figure."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from runs import commit, simulate

CONFIG = "sweeps/sweeps.toml"
OUT = Path("build/sweeps")
RATE = 10e6
BINS = (7, 15, 23, 31)
UNREAD = "not read"


def run(bench, corner, name, *extra):
    _, figures, command = simulate(CONFIG, bench, corner, OUT / name, *extra)
    return figures, command


def first(figures, key):
    return f"{figures[key][0]:.4g}" if key in figures else UNREAD


def sampler_ron():
    figures, command = run("sampler_ron", "ss_cold", "sampler_ron")
    points = [(key, values[0]) for key, values in figures.items() if key.startswith("ron_")]
    points.sort(key=lambda item: (not item[0][4:].isdigit(), int(item[0][4:]) if item[0][4:].isdigit() else 0, item[0]))
    lines = ["## Sampler on-resistance at ss_cold", "", f"`{command}`", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {key} | {value:.4g} |" for key, value in points] or [f"| none | {UNREAD} |"]
    return lines


def sfdr_over_frequency(jobs):
    cases = [(corner, k) for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot") for k in BINS]

    def one(case):
        corner, k = case
        fin = k * RATE / 64
        return case, run("sample", corner, f"sfdr_{corner}_{k}", "--samples", "0", "--at", f"fin={fin:g}")

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, cases))
    lines = [
        "## SFDR against input frequency",
        "",
        "`sample` (64 coherent samples, 1.2 Vpp differential) with the tone in bin k of 64 at 10 MS/s,",
        "each run `signoff sim sweeps/sweeps.toml sample --corner C --samples 0 --at fin=F`.",
        "",
        "| Corner | k | fin (MHz) | SFDR (dB) | SNDR (dB) | HD3 (dBc) |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, k), (figures, _) in results:
        lines.append(
            f"| {corner} | {k} | {k * RATE / 64 / 1e6:.5g} | {first(figures, 'sfdr_db')} | "
            f"{first(figures, 'sndr_db')} | {first(figures, 'harmonic3_dbc')} |"
        )
    return lines


def power_up():
    figures, command = run("power_up", "tt", "power_up")
    return [
        "## Whole-circuit power-up at tt",
        "",
        "A 1 us VDD ramp with the clock running, `rst_n` released 5 us after VDD settles; the held",
        f"common mode is read against `vcm` in the ninth and sixteenth holds after release. `{command}`",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| held common mode less vcm, ninth hold (mV) | {first(figures, 'cm_ninth_mv')} |",
        f"| the same, sixteenth hold (mV) | {first(figures, 'cm_sixteenth_mv')} |",
        f"| ninth less sixteenth (mV) | {first(figures, 'cm_settle_mv')} |",
        f"| held difference, ninth hold (V) | {first(figures, 'held_ninth_v')} |",
    ]


def reference_shift(jobs):
    figures, command = run("offset", "tt", "reference_shift", "--samples", "30", "-j", str(jobs))
    lines = [
        "## Booster references' shift over mismatch",
        "",
        "Each booster's regulated node less its reference, held at zero input, over the fixed-seed",
        f"mismatch samples of `offset` at tt. `{command}`",
        "",
        "| Booster | Samples | Mean (mV) | 3 sigma (mV) |",
        "|---|---|---|---|",
    ]
    for kind in ("n", "p"):
        values = np.array(figures.get(f"reference_shift_{kind}_p_mv", []) + figures.get(f"reference_shift_{kind}_n_mv", []))
        if values.size < 2:
            lines.append(f"| booster_{kind} | {values.size} | {UNREAD} | {UNREAD} |")
            continue
        lines.append(f"| booster_{kind} | {values.size} | {values.mean():.3g} | {3 * values.std(ddof=1):.3g} |")
    return lines


def main(jobs):
    sections = [sampler_ron(), sfdr_over_frequency(jobs), power_up(), reference_shift(jobs)]
    text = [
        "# Sweeps",
        "",
        "The longer runs outside CI, from `make sweeps` (`sweeps/sweeps.py`), with the OTA core from",
        "its extracted layout and the other blocks from their schematics, at commit " + commit() + ".",
        "Misses stand as they came.",
        "",
    ]
    for section in sections:
        text += section + [""]
    print("\n".join(text))

    # a figure that no run printed leaves the old document in place
    unread = [line for line in text if UNREAD in line]
    if unread:
        print(f"error: {len(unread)} lines lack a figure; doc/sweeps.md left as it was", file=sys.stderr)
        return 1
    Path("doc/sweeps.md").write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
