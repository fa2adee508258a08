#!/usr/bin/env bash
# The sleep controller through the stock OpenROAD flow, then judged one corner at a time
set -euo pipefail
cd "$(dirname "$0")/.."

out=${1:-${SIGNOFF_DIR:-build/ctl_flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
config=$PWD/flow/config.mk
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=sky130_fd_sc_hd__ss_100C_1v60.lib
fast=sky130_fd_sc_hd__ff_n40C_1v95.lib

# Yosys's abc can hang with TERM unset and a long TMPDIR, so temporary files go to a short
# folder of our own
scratch=$(mktemp -d /tmp/ctl.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR=$scratch XDG_RUNTIME_DIR=$scratch
export NUM_CORES=${NUM_CORES:-1}

# a fresh flow, then the flow's own KLayout DRC of the GDS
rm -rf "$out/flow"
mkdir -p "$out/flow"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out/flow")
if ! (cd "$out/flow" && "${flow[@]}" && "${flow[@]}" drc) > "$out/flow.log" 2>&1; then
    tail -40 "$out/flow.log"
    echo "ctl_flow: the flow failed, see $out/flow.log" >&2
    exit 1
fi

# corner STA on the routed layout with the flow's SPEF, which OpenRCX extracted with the
# platform's nominal rules; the slow session also checks antennas and counts cells
results=$out/flow/results/sky130hd/rx_ctl/base
reports=$out/flow/reports/sky130hd/rx_ctl/base
corner() {
    local name=$1 liberty=$2
    shift 2
    if ! env CTL_RESULTS="$results" CTL_SDC="$PWD/flow/rx_ctl.sdc" CTL_LIBERTY="$lib/$liberty" "$@" \
        openroad -no_init -exit flow/corner_sta.tcl > "$out/sta_$name.log" 2>&1; then
        tail -20 "$out/sta_$name.log"
        echo "ctl_flow: STA at the $name corner failed" >&2
        exit 1
    fi
}
corner slow "$slow" CTL_LAYOUT=1
corner fast "$fast"

# violations: the detailed router's DRC report (checked against its log), check_antennas on
# 6_final.odb, and the KLayout DRC of 6_final.gds with the platform's sky130hd.lydrc
python3 tools/ctl_flow_report.py \
    --route-drc "$reports/5_route_drc.rpt" \
    --route-log "$out/flow/logs/sky130hd/rx_ctl/base/5_2_route.log" \
    --klayout-drc "$reports/6_drc.lyrdb" \
    --slow "$out/sta_slow.log" --slow-liberty "$slow" \
    --fast "$out/sta_fast.log" --fast-liberty "$fast"
