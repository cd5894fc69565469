#!/usr/bin/env bash
set -euo pipefail

# a second argument names a routed netlist that this run's must equal
if [[ $# -lt 1 || $# -gt 2 ]]; then
  echo "usage: flow/run.sh WORK_FOLDER [NETLIST]" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "$1")
reference=${2:+$(realpath -m "$2")}
stdcell_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/penrix_seq/base

# fresh folders, so that make never takes an earlier run's stage as done
mkdir -p "$work"
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/ihp-sg13g2/penrix_seq"
done
rm -f "$work"/6_final.{v,odb,gds} "$work"/{flow,timing_slow,timing_fast,layout}.log

# synthesis to 6_final
# a caller's make flags and variables must not reach the flow's own make
cd "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.v 6_final.odb 6_final.gds 6_final.spef; do
  if [[ ! -s $results/$file ]]; then
    echo "flow left no $file in $results" >&2
    exit 1
  fi
done
cp "$results"/6_final.{v,odb,gds} "$work/"

# timing at one corner per session, then the routed layout
report() {
  local log=$1 script=$2
  shift 2
  if ! env "$@" openroad -no_init -threads 1 -exit "$script" > "$work/$log" 2>&1; then
    tail -n 20 "$work/$log" >&2
    echo "report failed, see $work/$log" >&2
    exit 1
  fi
}
report timing_slow.log "$flow_dir/timing.tcl" FLOW_CORNER=slow \
  FLOW_LIB="$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib" FLOW_RESULTS="$results" FLOW_SDC="$flow_dir/penrix_seq.sdc"
report timing_fast.log "$flow_dir/timing.tcl" FLOW_CORNER=fast \
  FLOW_LIB="$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" FLOW_RESULTS="$results" FLOW_SDC="$flow_dir/penrix_seq.sdc"
report layout.log "$flow_dir/layout.tcl" FLOW_RESULTS="$results"

PYTHONPATH="$flow_dir/..${PYTHONPATH:+:$PYTHONPATH}" python3 "$flow_dir/figures.py" "$work" ${reference:+"$reference"}
