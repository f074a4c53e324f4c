#!/bin/sh
# Sleep current against input at hot fast, slow 125 C and typical (R14)
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"

names=
for corner in "ff 1.32 125" "ss 1.08 125" "tt 1.2 25"; do
  set -- $corner
  set -- $1 $2 $3 $(python3 -c "v = $2 / 2; print(round(v, 4), round(v - 0.3, 4), round(v + 0.3, 4))")
  make_run sleep_$1 sleep_sweep.sp CORNER=$1 VDD=$2 TEMP=$3 VREF=$4 LO=$5 HI=$6
  names="$names sleep_$1"
done

run_decks $names

for name in $names; do
  result $name a_worst idd_worst idd_min idd_op vds_qsl id_sn id_sp id_in id_ip id_qsl id_park id_q2 id_qcs ground_side
done
exit $failed
