#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh    OpenROAD flow of lcvco_search and its corner timing
# ----------------------------------------------------------------------------
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/sky130hd/lcvco_search/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners="ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# The work folder is emptied first because ORFS does not rerun a stage when
# only config.mk has changed.

rm -rf "$work"
mkdir -p "$work/timing"
cd "$work"

echo "flow: stock ORFS flow, log in $work/flow.log"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS failed"
    exit 1
}

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------
# Each corner is timed in its own session with its own Liberty, the committed
# SDC (derate included), propagated clocks and the flow's extracted SPEF.

cat > "$work/timing/corner.tcl" << 'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_clock_skew -digits 3
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
EOF

for corner in $corners; do
    CORNER=$corner CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib RESULTS=$results \
        SDC=$root/flow/lcvco_search.sdc \
        openroad -exit -no_init -threads 1 "$work/timing/corner.tcl" \
        > "$work/timing/$corner.rpt" 2>&1 || {
        echo "flow: timing failed at $corner, see $work/timing/$corner.rpt"
        exit 1
    }
    echo "flow: timed $corner"
done

python3 "$root/benches/flow.py" "$work"
