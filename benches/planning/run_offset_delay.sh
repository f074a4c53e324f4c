#!/bin/sh
# Offset-loaded delay at slow, -40 C, with 100 mV edges alongside (R15)
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"

names=
for vref in 0.54 0.44; do
  for drive in 0.015 0.1; do
    for edge in rise fall; do
      for hold in 0 40e-9; do
        name=delay_${vref}_${drive}_${edge}_$hold
        make_edge_run $name ss 1.08 -40 $vref $drive $edge 8 $hold
        names="$names $name"
      done
    done
  done
done

run_decks $names

for name in $names; do
  result $name delay y_start y_end n1_start tail_start idd_end
done
exit $failed
