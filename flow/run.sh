#!/usr/bin/env bash
# ==============================================================================
# run.sh  stock OpenROAD flow of jabram_bist on sky130hd
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

if [[ $# -gt 0 ]]; then
    work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
work=$(realpath -m "$work")

config=$root/flow/config.mk
inputs=("$root/rtl/jabram_bist.sv" "$root/flow/constraint.sdc" "$config")
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work"
      FLOW_HOME="$FLOW_HOME" NUM_CORES=2)

# ------------------------------------------------------------------------------
# Empty work folder
# ------------------------------------------------------------------------------

# The flow does not rebuild when config.mk or the SDC change, so every run
# starts empty, and the stamp dates its reports against the inputs.
case $work in
    / | "$root" | "$root/flow" | "$HOME") echo "run.sh: refusing to empty $work" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"
touch "$work/start.stamp"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The flow exits 0 with negative slack, so its status only catches a crash.
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Own timing session
# ------------------------------------------------------------------------------

# The routed design is timed again from the source SDC at both corners, so
# that a deleted check or an unknown clock shows as a port without a path.
cat > "$work/timing_check.tcl" << 'EOF'
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

foreach corner [sta::scenes] {
    puts "corner $corner setup_ns [worst_slack -corner $corner -max] hold_ns [worst_slack -corner $corner -min]"
}
foreach port [concat [all_inputs -no_clocks] [all_outputs]] {
    puts "port [get_full_name $port] setup_ns [get_property $port slack_max] hold_ns [get_property $port slack_min]"
}
puts "timing check end"
EOF

if ! "${flow[@]}" run RUN_SCRIPT="$work/timing_check.tcl" RUN_LOG_NAME_STEM=7_timing_check \
        > "$work/timing_check.out" 2>&1; then
    echo "run.sh: the timing session failed, see $work/timing_check.out" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/scripts/flow_figures.py" "$work" --stamp "$work/start.stamp" --inputs "${inputs[@]}"
