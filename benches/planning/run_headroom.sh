#!/bin/sh
# Low VREF headroom at slow, -40 C, for three pair widths (R13)
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"

bias=
edges=
for fingers in 8 16 32; do
  for vref in 0.44 0.54; do
    make_run headroom_${vref}_$fingers headroom_op.sp CORNER=ss VDD=1.08 TEMP=-40 VREF=$vref FINGERS=$fingers
    bias="$bias headroom_${vref}_$fingers"
  done
  for edge in rise fall; do
    for hold in 0 40e-9; do
      make_edge_run width_${fingers}_${edge}_$hold ss 1.08 -40 0.44 0.1 $edge $fingers $hold
      edges="$edges width_${fingers}_${edge}_$hold"
    done
  done
done

run_decks $bias $edges

for name in $bias; do
  result $name idd v_qcs v_tail v_cs v_n1 v_n2 v_y id_qcs id_in stage_plus_inverter
done
for name in $edges; do
  result $name delay y_start y_end n1_start tail_start idd_end
done
exit $failed
