"""Write the results table of the README and the datasheet from a sign-off run (spec/values.csv).

    python3 doc/results_table.py RUN_NAME

reads build/signoff/fantail/spec/values.csv and build/signoff/fantail_ota/spec/values.csv and
replaces the table between the two results markers of README.md and doc/datasheet.md.
"""
import csv
import sys
import tomllib
from pathlib import Path

CONFIGS = {
    "fantail": ("signoff/fantail.limits.toml", "signoff/fantail.toml"),
    "fantail_ota": ("signoff/fantail_ota.limits.toml",),
}
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
SOURCES = {"schematic": "schematic", "layout": "extracted"}
# In signoff/fantail.toml the OTA is its extraction and the other blocks their schematics, which
# signoff files as "schematic"; booster_ac alone builds the OTA from its leaf schematics.
MIXED = "OTA extracted, other blocks schematic"
SCHEMATIC_BENCHES = ("booster_ac.",)
# command benches, whose figures come from no netlist that signoff names
COMMAND_SOURCES = {
    "model.": "model, from block simulations (OTA extracted, other blocks schematic)",
    "logic.": "Icarus, kit-cell netlist",
    "flow.": "OpenROAD, routed",
}
# rows whose figure is an estimate rather than a simulated waveform
ESTIMATES = {"noise.": "estimate: kT/C of the sampling network plus .noise of the amplifier"}
# benches that signoff files under tt, though they simulate no corner
NO_CORNER = {"logic.": "no corner applies", "flow.": "its own slow and fast Liberty corners"}
DOCUMENTS = ("README.md", "doc/datasheet.md")


def rows_of(config):
    rows = []
    for path in CONFIGS[config]:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def values_of(config):
    path = Path("build/signoff") / config / "spec/values.csv"
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f"at least {row['min']} {unit}"
    if "max" in row:
        return f"at most {row['max']} {unit}"
    return "reported"


def worst(row, found):
    """The value furthest on the failing side: lowest for a lower limit, highest for an upper one."""
    if "min" in row and "max" not in row:
        return min(found, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(found, key=lambda item: item[1])
    middle = (row["min"] + row["max"]) / 2 if "min" in row else 0.0
    return max(found, key=lambda item: abs(item[1] - middle))


def table():
    lines = [
        "| Row | Limit | tt | Worst corner | Mismatch | Source |",
        "|---|---|---|---|---|---|",
    ]
    for config in CONFIGS:
        values = values_of(config)
        for row in rows_of(config):
            found = [(item["where"], float(item["value"]), item["netlist"]) for item in values if item["row"] == row["name"]]
            unit = row.get("unit", "")
            label = f"{row['about']} (`{row['name']}`{', stretch' if row.get('stretch') else ''})"
            if not found:
                lines.append(f"| {label} | {limit_text(row)} | not measured | | | |")
                continue
            sources = ", ".join(sorted({SOURCES.get(netlist, netlist) for *_, netlist in found}))
            if config == "fantail" and sources == "schematic" and not row["figure"].startswith(SCHEMATIC_BENCHES):
                sources = MIXED if not row["figure"].startswith("fantail_ota.") else "extracted"
            if sources == "configured":
                sources = "drawn"
            for prefix, text in COMMAND_SOURCES.items():
                if row["figure"].startswith(prefix):
                    sources = text
            for prefix, text in ESTIMATES.items():
                if row["figure"].startswith(prefix):
                    sources = f"{text} ({sources})"
            if "samples" in row:
                where, value, _ = worst(row, found)
                lines.append(f"| {label} | {limit_text(row)} | | | {value:.4g} {unit} ({where}) | {sources} |")
                continue
            corners = [text for prefix, text in NO_CORNER.items() if row["figure"].startswith(prefix)]
            if corners:
                value = worst(row, found)[1]
                lines.append(f"| {label} | {limit_text(row)} | {value:.4g} {unit} | {corners[0]} | | {sources} |")
                continue
            typical = [value for where, value, _ in found if where.split()[0] == "tt"]
            typical_text = f"{worst(row, [('tt', value, '') for value in typical])[1]:.4g} {unit}" if typical else ""
            where, value, _ = worst(row, found)
            lines.append(f"| {label} | {limit_text(row)} | {typical_text} | {value:.4g} {unit} ({where}) | | {sources} |")
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    body = [f"Figures of {argv[1]}, written by `doc/results_table.py` from its `spec/values.csv`.", ""] + table()
    for document in map(Path, DOCUMENTS):
        text = document.read_text()
        if BEGIN not in text or END not in text:
            print(f"{document} has no results markers", file=sys.stderr)
            return 1
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        document.write_text(head + BEGIN + "\n" + "\n".join(body) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
