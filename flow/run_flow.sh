#!/usr/bin/env bash
# rajamp_cal through the stock OpenROAD flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
rtl=$root/rtl/rajamp_cal.sv

# Check tools and inputs
fail() { echo "run_flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow in $FLOW_HOME"
[ -f "$rtl" ] || fail "missing $rtl"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$slow_lib" "$fast_lib"; do
    [ -f "$lib" ] || fail "missing $lib"
done

rm -rf "$work"
mkdir -p "$work"

# Write the design configuration
cat > "$work/config.mk" <<EOF
export DESIGN_NAME = rajamp_cal
export DESIGN_NICKNAME = rajamp_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $rtl
export SDC_FILE = $work/rajamp_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
EOF

# Write the constraints
# cmp_n settles within the cycle that follows a trim change. rst_n and pd
# are asserted asynchronously, and only their release is timed here.
cat > "$work/rajamp_cal.sdc" <<'EOF'
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 500 $inputs
set_input_delay -clock clk -min 0 $inputs

set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
EOF

# Run the flow
echo "run_flow: synthesis to routing in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "run_flow: flow finished in $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/rajamp_cal/base
reports=$work/reports/sky130hd/rajamp_cal/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -f "$results/$file" ] || fail "the flow left no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no routing DRC report"

# Time the routed design at both corners
cat > "$work/report.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

proc worst_slack {corner delay} {
    set worst 1e30
    foreach end [find_timing_paths -path_delay \$delay -scenes \$corner -sort_by_slack -group_path_count 100] {
        set slack [sta::time_sta_ui [\$end slack]]
        if {\$slack < \$worst} { set worst \$slack }
    }
    if {\$worst == 1e30} { return "none" }
    return \$worst
}

foreach corner {slow fast} {
    puts "corner \$corner setup [worst_slack \$corner max]"
    puts "corner \$corner hold [worst_slack \$corner min]"
}
puts "antenna [check_antennas]"
EOF
openroad -no_init -exit "$work/report.tcl" > "$work/report.log" 2>&1 \
    || { cat "$work/report.log" >&2; fail "timing report failed"; }

# Collect the figures
# The electrical counts come from the flow's own final report, because
# OpenSTA's fanout count crashes in a session that loads the routed database.
logs=$work/logs/sky130hd/rajamp_cal/base
count_of() {
    local value
    value=$(awk -v key="$1" 'index($0, key) == 1 { value = $NF } END { print value }' "$2")
    [[ $value =~ ^[0-9]+$ ]] || fail "no count for '$1' in $2"
    echo "$value"
}
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= *\([0-9]*\).*/\1/')
[[ $drc_log =~ ^[0-9]+$ ]] || fail "no final violation count in $logs/5_2_route.log"
if (( drc_log > drc )); then drc=$drc_log; fi
antenna=$(count_of antenna "$work/report.log")
slew=$(count_of 'max slew violation count' "$reports/6_finish.rpt")
capacitance=$(count_of 'max cap violation count' "$reports/6_finish.rpt")
fanout=$(count_of 'max fanout violation count' "$reports/6_finish.rpt")
electrical=$(( slew + capacitance + fanout ))
slack_of() {
    local value
    value=$(awk -v key="corner $1 $2" 'index($0, key) == 1 { print $NF }' "$work/report.log")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no $2 slack at $1 in $work/report.log"
    echo "$value"
}
setup_slow=$(slack_of slow setup)
setup_fast=$(slack_of fast setup)
hold_slow=$(slack_of slow hold)
hold_fast=$(slack_of fast hold)

echo "run_flow: routing DRC $drc, antenna $antenna, electrical $electrical"
echo "run_flow: setup slack slow $setup_slow, fast $setup_fast; hold slack slow $hold_slow, fast $hold_fast (ns)"
echo "violations = $(( drc + antenna + electrical ))"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
