#!/bin/sh
set -eu
root=$(pwd)
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
platform="$flow_home/platforms/ihp-sg13g2"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

fail() {
    echo "flow: $1" >&2
    exit 1
}

[ -f "$root/flow/config.mk" ] || fail "run from the project's root"
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/measure" "$work/flow.log"
mkdir -p "$work/measure"
measure="$work/measure"
log="$work/flow.log"

# ORFS runs from the work folder, so that nothing lands in FLOW_HOME
orfs() {
    (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home" "$@") >>"$log" 2>&1 ||
        fail "make $* failed; see $log"
}

start=$(date +%s)
orfs finish
# the flow's own KLayout DRC with the kit's minimal deck
orfs drc
elapsed=$(($(date +%s) - start))

reports="$work/reports/ihp-sg13g2/sequencer/base"
results="$work/results/ihp-sg13g2/sequencer/base"
logs="$work/logs/ihp-sg13g2/sequencer/base"

# The same deck without its global density rules, which a whole chip meets after its fill.
(cd "$measure" && klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$measure/drc_no_density.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc") >"$measure/drc_no_density.log" 2>&1 ||
    fail "KLayout DRC without density rules failed; see $measure/drc_no_density.log"

# Each Liberty corner alone: slow with 11% more RC than the kit's nominal rules, fast with 11% less.
corner() {
    (cd "$measure" && FLOW_ODB="$results/6_final.odb" FLOW_LIB="$liberty/$2" FLOW_RCX="$platform/rcx_patterns.rules" \
        FLOW_RC_SCALE="$3" FLOW_SDC="$root/flow/sequencer.sdc" FLOW_OUT="$measure/$1" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl") >"$measure/$1.log" 2>&1 ||
        fail "timing at the $1 corner failed; see $measure/$1.log"
}
corner slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11
corner fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89

(cd "$measure" && FLOW_ODB="$results/6_final.odb" FLOW_OUT="$measure/layout" \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/layout.tcl") >"$measure/layout.log" 2>&1 ||
    fail "layout check failed; see $measure/layout.log"

python3 "$root/flow/flow_report.py" \
    --route-drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
    --kit-drc "$reports/6_drc.lyrdb" --kit-drc-no-density "$measure/drc_no_density.lyrdb" \
    --layout "$measure/layout.log" \
    --slow "$measure/slow.log" --slow-check "$measure/slow_check_setup.rpt" \
    --fast "$measure/fast.log" --fast-check "$measure/fast_check_setup.rpt"
echo "flow_seconds = $elapsed"
