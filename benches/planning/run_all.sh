#!/bin/sh
# Planning schematic cases R14, R15, R13 and R16, in that order
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"

status=0
for case in sleep offset_delay headroom kick; do
  echo "== $case"
  sh "$here/run_$case.sh" || status=1
done

if [ $status -ne 0 ]; then
  echo "error: at least one case failed, see the messages above" >&2
fi
exit $status
