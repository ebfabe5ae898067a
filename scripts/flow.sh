#!/usr/bin/env bash
# Offset search place and route

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
mkdir -p "$work"

# Write the constraints
# en only clears the synchroniser, so it has no timing of its own. dec is the comparator's
# decision, which reaches its pin the comparator path after cmp_en reaches its own: the kit
# buffer, ls_up, the StrongARM, ls_down and the inverter. decision_ns is that path's budget, which
# the decision_path rows of the sign-off configuration hold the transistors to. Ahead of routing
# cmp_en is taken to leave 1 ns after the clock edge, and the timing below takes its routed arrival.
decision_ns=3.2
dec_latest=$(awk -v path="$decision_ns" 'BEGIN { print 1.0 + path }')
cat > "$work/offset_search.sdc" <<EOF
current_design offset_search

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set_false_path -from [get_ports en]
set_input_delay -max $dec_latest -clock clk [get_ports dec]
set_input_delay -min 0.5 -clock clk [get_ports dec]
set_output_delay 1.0 -clock clk [get_ports {trim[*] half cal_done hdr_en cmp_en}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
EOF

# Repair after the clock tree on both corners
cat > "$work/post_cts.tcl" <<EOF
set ::clock_tree_built 1
source $work/offset_search.sdc
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
EOF

# Align tracks to the cell grid
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

cat > "$work/config.mk" <<EOF
export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/offset_search.sv
export SDC_FILE = $work/offset_search.sdc
export CORNERS = slow fast
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $work/make_tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
EOF

# Run the stock flow
echo "flow: synthesis to routed layout in $work"
if ! make -C "$flow_home" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed"
    exit 1
fi
results=$work/results/ihp-sg13g2/offset_search/base
reports=$work/reports/ihp-sg13g2/offset_search/base
logs=$work/logs/ihp-sg13g2/offset_search/base

# Time the routed layout one corner at a time
# DEC is timed from cmp_en's routed arrival: at the latest, the decision path later, and at the
# earliest, as soon as cmp_en arrives. Two more figures hold the routed logic to the closed-loop
# harness: the latest output after the clock edge, and how far DEC must lead the edge that takes it.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "timing: $corner corner"
    cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $work/offset_search.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc arrival {port kind} {
    set ends [find_timing_paths -to \$port -path_delay \$kind]
    set points [get_property [lindex \$ends 0] points]
    return [get_property [lindex \$points end] arrival]
}

set latest 0
foreach port [all_outputs] {
    set latest [expr {max(\$latest, [arrival \$port max])}]
}
set latest_dec [expr {[arrival [get_ports cmp_en] max] + $decision_ns}]
set_input_delay -max \$latest_dec -clock clk [get_ports dec]
set_input_delay -min [arrival [get_ports cmp_en] min] -clock clk [get_ports dec]
set dec_slack [get_property [lindex [find_timing_paths -from [get_ports dec] -path_delay max] 0] slack]
puts [format "output delay %.4f" \$latest]
puts [format "decision lead %.4f" [expr {[get_property [get_clocks clk] period] - \$latest_dec - \$dec_slack}]]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded
report_checks -from [get_ports dec] -path_delay max -format full_clock_expanded
EOF
    openroad -exit -no_init "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1
done

# Collect the figures
setup=$(awk '/^worst slack max /{print $4}' "$work/sta_slow.log" "$work/sta_fast.log" | sort -g | head -n 1)
hold=$(awk '/^worst slack min /{print $4}' "$work/sta_slow.log" "$work/sta_fast.log" | sort -g | head -n 1)
output=$(awk '/^output delay /{print $3}' "$work/sta_slow.log" "$work/sta_fast.log" | sort -g | tail -n 1)
lead=$(awk '/^decision lead /{print $3}' "$work/sta_slow.log" "$work/sta_fast.log" | sort -g | tail -n 1)
antenna=$(grep -hoE "Found [0-9]+ net violations" "$logs"/5_*.log | tail -n 1 | awk '{print $2}')
for log in "$work/sta_slow.log" "$work/sta_fast.log"; do
    if [ "$(grep -cE '^(output delay|decision lead|worst slack (max|min)) ' "$log")" -ne 4 ]; then
        echo "timing did not give every figure in $log"
        exit 1
    fi
done
if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$antenna" ] || [ ! -f "$reports/5_route_drc.rpt" ]; then
    echo "timing, the antenna check or the routing check did not run"
    exit 1
fi
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)

# Take the routed logic's power at each corner from the final report
# The clock runs at its 200 MHz and the data at OpenSTA's default activity.
python3 "$root/scripts/flow_power.py" "$reports/6_finish.rpt" || exit 1
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "output_delay_ns = $output"
echo "dec_lead_ns = $lead"
echo "violations = $((drc + antenna))"
