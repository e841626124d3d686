#!/usr/bin/env bash
# ============================================================================
# flow.sh    Calibration logic through ORFS, then slack and violations
# ============================================================================

set -euo pipefail

cd "$(dirname "$0")/.."
root="$PWD"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

design=habrad_cal
platform=sky130hd
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules_dir="$PDK_ROOT/sky130A/libs.tech/openlane"
results="$work/results/$platform/$design/base"
odb="$results/6_final.odb"
started=$SECONDS

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# A stale result would pass for a new one, so every run starts clean.
for folder in results logs reports objects; do
    rm -rf "${work:?}/$folder/$platform/$design"
done
rm -f "$work"/sta_*.txt "$work"/sta_*.rpt "$work"/checks.txt "$work"/drc.rpt "$work"/antenna.rpt

if ! TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
[ -s "$odb" ] || fail "no $odb"

# ----------------------------------------------------------------------------
# Static timing, one corner a session
# ----------------------------------------------------------------------------

# Each corner is judged alone, with its own Liberty and extraction rules, and
# the derate from the SDC.
run_sta() {
    local corner="$1" lib="$2" rules="$3"
    openroad -no_init -no_splash -exit > "$work/sta_$corner.log" 2>&1 <<EOF
set sta_recovery_removal_checks_enabled 1
read_liberty $lib
read_db $odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $work/sta_$corner.spef
read_spef $work/sta_$corner.spef
report_checks -path_delay max -digits 3 -format full_clock_expanded > $work/sta_${corner}_setup.rpt
report_checks -path_delay min -digits 3 -format full_clock_expanded > $work/sta_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $work/sta_${corner}_electrical.rpt
set out [open $work/sta_$corner.txt w]
puts \$out "setup [sta::worst_slack -max]"
puts \$out "hold [sta::worst_slack -min]"
close \$out
EOF
    [ -s "$work/sta_$corner.txt" ] || {
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "no timing result at the $corner corner"
    }
}

# The kit's fastest Liberty is at 1.95 V, 30 mV below the IP's 1.98 V
# maximum, so hold at the fast corners is judged at 1.95 V.
corners="slow slow_cold fast fast_hot"
run_sta slow      "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" "$rules_dir/rules.openrcx.sky130A.max.calibre"
run_sta slow_cold "$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$rules_dir/rules.openrcx.sky130A.max.calibre"
run_sta fast      "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rules_dir/rules.openrcx.sky130A.min.calibre"
run_sta fast_hot  "$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib" "$rules_dir/rules.openrcx.sky130A.min.calibre"

# ----------------------------------------------------------------------------
# Routing DRC and antennas on the final layout
# ----------------------------------------------------------------------------

openroad -no_init -no_splash -exit > "$work/checks.log" 2>&1 <<EOF
read_db $odb
set antennas [check_antennas -report_file $work/antenna.rpt]
drt::check_drc -output_file $work/drc.rpt
set out [open $work/checks.txt w]
puts \$out "antennas \$antennas"
close \$out
EOF
[ -s "$work/checks.txt" ] && [ -f "$work/drc.rpt" ] || {
    tail -n 20 "$work/checks.log" >&2
    fail "the DRC and antenna checks did not finish"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

worst=""
for corner in $corners; do
    for check in setup hold; do
        value="$(awk -v check="$check" '$1 == check { print $2 }' "$work/sta_$corner.txt")"
        [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
            || fail "unreadable $check slack at the $corner corner: '$value'"
        echo "$corner $check slack: $value ns" >&2
        worst="$(awk -v a="$value" -v b="${worst:-$value}" 'BEGIN { print (a < b) ? a : b }')"
    done
done

# A report that holds anything but counted violations is unread, so it
# fails rather than passing as zero.
drc="$(grep -ciE 'violation type' "$work/drc.rpt" || true)"
if [ "$drc" -eq 0 ] && grep -q '[^[:space:]]' "$work/drc.rpt"; then
    fail "the routing DRC report has content but no counted violation"
fi
[ -f "$work/antenna.rpt" ] || fail "no antenna report"
antennas="$(awk '$1 == "antennas" { print $2 }' "$work/checks.txt")"
[[ "$antennas" =~ ^[0-9]+$ ]] || fail "unreadable antenna count: '$antennas'"
echo "routing DRC: $drc, antenna: $antennas, run time: $((SECONDS - started)) s" >&2

printf 'worst_slack_ns = %.3f\n' "$worst"
echo "violations = $((drc + antennas))"
