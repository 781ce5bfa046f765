"""Each block's shortest bench at the crossings of sweeps/crossings.toml, tabulated in doc/crossings.md."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runs import commit, simulate

CONFIG = "sweeps/crossings.toml"
CORNERS = ("ss_hot", "ff_hot_low", "ff_cold", "sf_hot", "fs_cold", "ss_cold_rc_low", "ff_hot_rc_high")
BENCHES = {
    "ota_ac": "fantail_ota with its boosters",
    "booster_ac": "the boosters' local loops",
    "hold_ac": "the hold loop (OTA, sampler, CMFB)",
    "noise": "the hold network's noise",
    "startup": "fantail_bias",
    "offset": "the whole circuit, one held zero",
}
FIGURES = {
    "ota_ac": ("gain_fs_db", "stack_margin_v", "boost_gain", "boost_gain_fs"),
    "booster_ac": ("ugf_mhz",),
    "noise": ("hold_uv", "sampled_uv"),
    "offset": ("cm_mv", "offset_mv"),
    "startup": ("ota_ma",),
}


def run(bench, corner):
    extra = ("--samples", "0") if bench == "offset" else ()
    rows, figures, _ = simulate(CONFIG, bench, corner, Path("build/crossings") / f"{bench}_{corner}", *extra)
    printed = ", ".join(f"{key} {figures[key][0]:.4g}" for key in FIGURES.get(bench, ()) if key in figures)
    if printed:
        rows.append(("(figures)", "printed", printed, corner))
    return bench, corner, rows


def main(jobs):
    cases = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench at the corners that the specification's ranges allow beyond",
        "the five sign-off corners (definitions in `sweeps/crossings.toml`), with the OTA core from its",
        "extracted layout (in `booster_ac` from its schematic) and the other blocks from their schematics.",
        f"Written by `make crossings` (`sweeps/crossings.py`) at commit {commit()}; misses are listed as they came.",
        "",
        "| Corner | Bench | Row | Verdict | Figure |",
        "|---|---|---|---|---|",
    ]
    misses = 0
    for bench, corner, rows in results:
        for name, verdict, figure, _ in rows:
            misses += verdict not in ("met", "printed")
            lines.append(f"| {corner} | `{bench}` | {name} | {verdict} | {figure} |")
    judged = sum(verdict != "printed" for *_, rows in results for _, verdict, _, _ in rows)
    lines += ["", f"{misses} of {judged} row results are not met.", ""]
    print("\n".join(lines))

    # a row that was not measured says nothing of the corner, so the old table stays
    unmeasured = sum(verdict == "not measured" for *_, rows in results for _, verdict, _, _ in rows)
    if unmeasured:
        print(f"error: {unmeasured} row results not measured; doc/crossings.md left as it was", file=sys.stderr)
        return 1
    Path("doc/crossings.md").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
