"""Each block's shortest bench at the crossings of sweeps/crossings.toml, tabulated in doc/crossings.md."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
ROW = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*?) at (\S+)")
FIGURES = {
    "ota_ac": ("gain_fs_db", "stack_margin_v", "boost_gain", "boost_gain_fs"),
    "booster_ac": ("ugf_mhz",),
    "offset": ("cm_mv", "offset_mv"),
    "startup": ("ota_ma",),
}


def run(bench, corner):
    out = Path("build/crossings") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if bench in ("offset",):
        command += ["--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    rows = [ROW.match(line) for line in result.stdout.splitlines()]
    rows = [match.groups() for match in rows if match]
    printed = dict(re.findall(r"(\w+)=([^,\s]+)", result.stdout.split("\n")[0]))
    figures = ", ".join(f"{key} {printed[key]}" for key in FIGURES.get(bench, ()) if key in printed)
    if figures:
        rows.append(("(figures)", "printed", figures, corner))
    if not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        rows = [("(no row)", "not measured", tail[0][:120], corner)]
    return bench, corner, rows


def main(jobs):
    cases = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench at the corners that the specification's ranges allow beyond",
        "the five sign-off corners (definitions in `sweeps/crossings.toml`), all on the schematic.",
        "Written by `make crossings` (`sweeps/crossings.py`); misses are listed as they came.",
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
    Path("doc/crossings.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 4)
