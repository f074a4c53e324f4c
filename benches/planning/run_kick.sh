#!/bin/sh
# Reference kick of seven receivers on an eighth, both directions, two corners (R16)
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"

# The 1 Ohm source is the cross-check for the net charge, not a design value.
names=
for corner in "tt 1.2 25" "ss 1.08 -40"; do
  set -- $corner
  for rsrc in 1k 10k 1; do
    make_run kick_$1_up_$rsrc reference_kick.sp CORNER=$1 VDD=$2 TEMP=$3 RSRC=$rsrc FROM=-0.3 TO=0.1 HOLD=0.015
    make_run kick_$1_down_$rsrc reference_kick.sp CORNER=$1 VDD=$2 TEMP=$3 RSRC=$rsrc FROM=0.1 TO=-0.3 HOLD=-0.015
    cp "$here/rx_dmc_planning.sp" "$runs/kick_$1_up_$rsrc/"
    cp "$here/rx_dmc_planning.sp" "$runs/kick_$1_down_$rsrc/"
    names="$names kick_$1_up_$rsrc kick_$1_down_$rsrc"
  done
done

run_decks $names

passed=
for name in $names; do
  result $name dv_max dv_min dv_end charge y8_start y8_min y8_max y1_end delay7 && passed="$passed $name"
done

# waveforms
if [ -n "$passed" ]; then
  (cd "$runs" && python3 "$here/kick_waveforms.py" $passed) || failed=1
fi
exit $failed
