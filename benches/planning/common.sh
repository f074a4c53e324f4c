# Shared setup for the planning run scripts, sourced after $here is set

# kit and tools
if [ -z "$PDK_ROOT" ]; then
  echo "error: PDK_ROOT is not set (it must hold ihp-sg13g2)" >&2
  exit 1
fi
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
if [ ! -r "$spiceinit" ]; then
  echo "error: no ihp-sg13g2 ngspice setup at $spiceinit (check PDK_ROOT)" >&2
  exit 1
fi
for tool in ngspice python3; do
  if ! command -v $tool >/dev/null 2>&1; then
    echo "error: $tool is not on PATH" >&2
    exit 1
  fi
done

export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
root=$(cd "$here/../.." && pwd)
runs=$root/build/planning
failed=0

# make_run NAME TEMPLATE KEY=VALUE ...
make_run() {
  folder=$runs/$1
  template=$2
  shift 2
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$spiceinit" "$folder/.spiceinit"
  echo "set num_threads=1" >> "$folder/.spiceinit"
  python3 "$here/fill.py" "$here/$template" "$folder/deck.sp" "$@" || exit 1
}

# make_edge_run NAME CORNER VDD TEMP VREF DRIVE EDGE FINGERS HOLD
# DRIVE is how far past VREF the input ends, in volts. With HOLD = 0 the edge
# starts from the DC operating point, otherwise from the opposite level after HOLD.
make_edge_run() {
  name=$1 corner=$2 vdd=$3 temp=$4 vref=$5 drive=$6 edge=$7 fingers=$8 hold=$9
  set -- $(python3 - "$vdd" "$vref" "$drive" "$edge" "$hold" <<'PY'
import sys

vdd, vref, drive, hold = map(float, (sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[5]))
sign = 1 if sys.argv[4] == "rise" else -1
start = round(vref - sign * 0.3, 4)
end = round(vref + sign * drive, 4)
pre = start if hold == 0 else round(vref + sign * 0.3, 4)
step = (1.05e-9 + hold) * 1e9
print(start, end, pre, "%.4gn" % step, "%.4gn" % (step + 60), vdd / 2, "%.4gn" % (step + 59))
PY
)
  make_run "$name" edge_delay.sp CORNER=$corner VDD=$vdd TEMP=$temp VREF=$vref HOLD=$hold \
    FROM=$1 TO=$2 PRE=$3 TSTEP=$4 STOP=$5 HALF=$6 TEND=$7 EDGE=$edge FINGERS=$fingers
}

# run_decks NAME ...
# Four ngspice runs at a time, each leaves its exit status in its folder.
run_decks() {
  for name in "$@"; do
    echo "$runs/$name"
  done | xargs -P 4 -I{} sh -c 'cd "$1" && ngspice -b deck.sp > log.txt 2>&1; echo $? > status' sh {}
}

# result NAME KEY ...
# Prints one line of KEY=VALUE. A run that exited non-zero or lacks a value
# is reported on stderr instead and sets failed.
result() {
  name=$1
  shift
  folder=$runs/$name
  status=$(cat "$folder/status" 2>/dev/null)
  if [ "$status" != 0 ]; then
    echo "error: $name: ngspice exit status ${status:-missing}, see $folder/log.txt" >&2
    failed=1
    return 1
  fi
  if ! line=$(awk -v keys="$*" '
    BEGIN { count = split(keys, key, " ") }
    $2 == "=" && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ && !($1 in value) { value[$1] = $3 }
    END {
      for (i = 1; i <= count; i++) {
        if (!(key[i] in value)) missing = missing " " key[i]
        out = out sprintf("%s=%s ", key[i], value[key[i]])
      }
      if (missing != "") { print missing; exit 1 }
      print out
    }' "$folder/log.txt" 2>/dev/null); then
    echo "error: $name: no value in log.txt for${line:- any key}, see $folder/log.txt" >&2
    failed=1
    return 1
  fi
  printf '%-28s %s\n' "$name" "$line"
}
