#!/usr/bin/env bash
# ======================================================================
# records.sh   Record decks around the fitted model of one corner
# ======================================================================

set -euo pipefail

if [ $# -lt 3 ]; then
  echo "usage: bench/records.sh RUN CORNER OUT [DECK...]" >&2
  exit 2
fi

root=$PWD
run=$1
corner=$2
out=$3
shift 3
decks=${*:-two_tone compression spectrum}
model=$run/spec/model/$corner

fail() {
  echo "records: $*" >&2
  exit 1
}

# Old runs of the corner go first, so that none is read after a failure
for deck in $decks; do
  rm -rf "${out:?}/$corner/$deck"
done

for file in lna.spice snola_lna.osdi; do
  [ -f "$model/$file" ] || fail "$model/$file is missing"
done

for deck in $decks; do
  [ -f "$root/bench/records/$deck.sp" ] || fail "no deck bench/records/$deck.sp"
  folder=$out/$corner/$deck
  mkdir -p "$folder"
  cp "$model/lna.spice" "$model/snola_lna.osdi" "$root/bench/records/$deck.sp" "$folder"
  (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
    || fail "ngspice failed on $deck.sp at $corner, see $folder/$deck.log"
  echo "records: $corner $deck done"
done
