#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
name=${1:-probe}
case $name in
  probe | probe_dbl) ;;
  *) echo "probe: unknown probe '$name' (probe or probe_dbl)" >&2; exit 1 ;;
esac
out=${PROBE_OUT:-$root/build/$name}
mkdir -p "$out"
rm -f "$out/drt.rpt" "$out/$name.log"

# PLACE AND ROUTE
cd "$out"
PROBE_OUT=$out openroad -exit -no_init "$root/block/probe/$name.tcl" 2>&1 | tee "$out/$name.log"

# VIOLATIONS
# The count is taken from the report itself, so a run that stopped before
# writing it fails here instead of passing as zero.
if [[ ! -f $out/drt.rpt ]]; then
  echo "probe: no drt report in $out" >&2
  exit 1
fi
reported=$(grep -c '^violation type:' "$out/drt.rpt" || true)
printed=$(sed -n 's/^probe: drt violations \([0-9][0-9]*\)$/\1/p' "$out/$name.log" | tail -n 1)
if [[ -z $printed || $printed != "$reported" ]]; then
  echo "probe: violation count unreadable (log '${printed}', report '${reported}')" >&2
  exit 1
fi
if (( reported != 0 )); then
  echo "probe: $reported drt violations, see $out/drt.rpt" >&2
  exit 1
fi
