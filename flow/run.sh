#!/usr/bin/env bash
# fantail_clkgen through the stock OpenROAD flow on sky130hd
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
# an outer make -j hands its jobserver to ORFS, whose floorplan rules then race
unset MAKEFLAGS MFLAGS MAKELEVEL

fail() { echo "flow: $*" >&2; exit 1; }

# tools and inputs
for tool in make openroad sta klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
netlist=build/clkgen/fantail_clkgen.v
[ -s "$netlist" ] || fail "no $netlist (make clkgen)"

work=$root/build/flow
stage=sky130hd/fantail_clkgen/base
results=$work/results/$stage
reports=$work/reports/$stage
logs=$work/logs/$stage
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FANTAIL_ROOT="$root"
  NUM_CORES="$cores" OR_SEED=42)

# With SYNTH_NETLIST_FILES, ORFS never writes 1_1_yosys_canonicalize.rtlil, so its
# make reruns every step each time. Dates are compared here instead, and a stale
# or partial run starts afresh.
built=$reports/6_drc_count.rpt
fresh=yes
for input in "$netlist" flow/*.sh flow/config.mk flow/*.sdc flow/*.tcl; do
  [ -e "$built" ] && [ "$built" -nt "$input" ] || fresh=no
done
if [ $fresh = no ]; then
  rm -rf "$work"
  mkdir -p "$work"
  "${orfs[@]}" finish > "$work/make.log" 2>&1 \
    || { tail -30 "$work/make.log" >&2; fail "ORFS failed, see $work/make.log"; }
  "${orfs[@]}" drc > "$work/drc.log" 2>&1 \
    || { tail -30 "$work/drc.log" >&2; fail "KLayout DRC failed, see $work/drc.log"; }
fi
for file in $results/6_final.v $results/6_final.spef $results/6_final.gds \
    $logs/5_2_route.json $logs/6_report.json $reports/6_drc_count.rpt; do
  [ -s "$file" ] || fail "no $file"
done

# timing: one Liberty corner a session, on the routed netlist and its SPEF
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  sta -no_init -no_splash -exit > "$work/sta_$name.log" 2>&1 <<TCL \
    || fail "OpenSTA failed at $name, see $work/sta_$name.log"
read_liberty $liberty/sky130_fd_sc_hd__${corner#*:}.lib
read_verilog $results/6_final.v
link_design fantail_clkgen
read_spef $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -format full_clock -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
  # OpenSTA carries on after an error in a script
  ! grep -q "^Error" "$work/sta_$name.log" || fail "OpenSTA error at $name, see $work/sta_$name.log"
done

# figures
# violations sums what the routed layout leaves: detailed-route DRC, antenna nets
# after routing, KLayout DRC of the GDS, and max slew, capacitance and fanout
python3 - "$work" "$logs" "$reports" <<'PY'
import json, math, re, sys
from pathlib import Path

work, logs, reports = map(Path, sys.argv[1:])

def fail(message):
    sys.exit(f"flow: {message}")

def slack(kind):
    worst = None
    for corner in ("slow", "fast"):
        text = (work / f"sta_{corner}.log").read_text()
        match = re.search(rf"^worst slack {kind} (\S+)$", text, re.M)
        if not match:
            fail(f"no {kind} slack in sta_{corner}.log")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            fail(f"{kind} slack at {corner} is {match.group(1)}: no timed path")
        worst = value if worst is None else min(worst, value)
    return worst

def metric(name, key):
    data = json.loads((logs / name).read_text())
    if key not in data:
        fail(f"no {key} in {name}")
    return int(data[key])

counts = {
    "detailed-route DRC": metric("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna nets": metric("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "KLayout DRC": int((reports / "6_drc_count.rpt").read_text().split()[0]),
    "max slew": metric("6_report.json", "finish__timing__drv__max_slew"),
    "max capacitance": metric("6_report.json", "finish__timing__drv__max_cap"),
    "max fanout": metric("6_report.json", "finish__timing__drv__max_fanout"),
}
print("violations by check: " + ", ".join(f"{key} {value}" for key, value in counts.items()))
print(f"setup_slack_ns = {slack('max'):.4f}")
print(f"hold_slack_ns = {slack('min'):.4f}")
print(f"violations = {sum(counts.values())}")
PY
