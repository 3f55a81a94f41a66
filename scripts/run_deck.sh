#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_deck.sh  One plain deck at one kit corner, outside sign-off
# ------------------------------------------------------------------------------
# usage: run_deck.sh [--extracted] DECK PROCESS TEMP VDD [RESCAP]
# Prints the deck's "name = number" lines. The run folder keeps the log.
# --extracted simulates the OTA half's extraction (make pex) in place of its
# schematic, as sign-off does.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
view=schematic
if [ "${1:-}" = --extracted ]; then view=extracted; shift; fi
deck=${1:?deck}; shift
process=${1:?process}; temp=${2:?temp}; vdd=${3:?vdd}; rescap=${4:-}
run=$root/build/deck/$(basename "$deck" .sp)_${process}_${temp}_${vdd}${rescap:+_$rescap}_$view
mkdir -p "$run"

"$root/scripts/header.sh" "$process" "$temp" "$vdd" $rescap > "$run/header.spice"
cells=("$root"/build/xschem/*.spice)
test -s "${cells[0]}" || { echo "run_deck.sh: no cell netlists, run make netlist" >&2; exit 1; }
if [ $view = extracted ]; then
  test -s "$root/build/pex/ota_half.spice" || { echo "run_deck.sh: no build/pex/ota_half.spice, run make pex" >&2; exit 1; }
  for i in "${!cells[@]}"; do
    [ "$(basename "${cells[$i]}")" = ota_half.spice ] && cells[$i]=$root/build/pex/ota_half.spice
  done
fi

# The deck's title line goes first, then the models and cells that sign-off
# would supply, then the rest of the deck with its project paths made absolute.
{
  head -n 1 "$root/$deck"
  echo ".include $run/header.spice"
  for cell in "${cells[@]}"; do echo ".include $cell"; done
  tail -n +2 "$root/$deck" | sed "s|^\.include spice/|.include $root/spice/|"
} > "$run/deck.sp"

cd "$run"
if ! ngspice -b deck.sp > deck.log 2>&1; then
  tail -n 20 deck.log >&2
  echo "run_deck.sh: ngspice failed, see $run/deck.log" >&2
  exit 1
fi
failure='^Error|[Ee]rror:|singular matrix|[Tt]imestep too small'
if grep -qE "$failure" deck.log; then
  grep -E "$failure" deck.log | head >&2
  echo "run_deck.sh: ngspice reported a failure, see $run/deck.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ = ' deck.log
