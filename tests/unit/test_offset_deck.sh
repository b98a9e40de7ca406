#!/bin/bash
# ============================================================================
# test_offset_deck.sh   offset deck against known input offsets
# ============================================================================
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=build/offset_test
make=${MAKE:-make}
failures=0

cd "$root"
rm -rf "$work"
mkdir -p "$work/source"

# ----------------------------------------------------------------------------
# Copies at tt without mismatch
# ----------------------------------------------------------------------------
cp benches/blocks/offset.sp "$work/source/offset_zero.sp"
for name in planted_20mv beyond_range; do
  patch -s -o "$work/source/offset_$name.sp" benches/blocks/offset.sp \
      "tests/cases/offset_$name.patch" || { echo "offset_$name: patch failed"; exit 1; }
done

run() {
  $make -s --no-print-directory deck DECK="$work/source/offset_$1.sp" CORNER=tt \
      HAND="$work/$1" > "$work/$1.log" 2>&1
}

figure() {
  sed -n "s/^$2 = \(.*\)$/\1/p" "$work/$1.log" | tail -1
}

# passes when the figure lies within [low, high]
check() {
  local name=$1 value=$2 low=$3 high=$4
  if [ -n "$value" ] && awk -v v="$value" -v a="$low" -v b="$high" \
      'BEGIN { exit !(v + 0 == v && v >= a && v <= b) }'; then
    echo "offset_$name: residual_mv = $value, within $low to $high"
  else
    echo "offset_$name: residual_mv = '${value}', expected $low to $high"
    failures=$((failures + 1))
  fi
}

# ----------------------------------------------------------------------------
# No offset beyond the trim step, and a planted 20 mV
# ----------------------------------------------------------------------------
for name in zero planted_20mv; do
  if ! run "$name"; then
    echo "offset_$name: deck failed, see $work/$name.log"
    failures=$((failures + 1))
  fi
done
check zero "$(figure zero residual_mv)" 0 1
check planted_20mv "$(figure planted_20mv residual_mv)" 18 22

# ----------------------------------------------------------------------------
# Trip point beyond the DAC's full scale
# ----------------------------------------------------------------------------
if run beyond_range; then
  echo "offset_beyond_range: deck ended with status 0"
  failures=$((failures + 1))
elif [ -n "$(figure beyond_range residual_mv)" ]; then
  echo "offset_beyond_range: printed residual_mv = $(figure beyond_range residual_mv)"
  failures=$((failures + 1))
else
  echo "offset_beyond_range: no figure, error status"
fi

echo "offset_deck_failures = $failures"
[ "$failures" -eq 0 ]
