#!/usr/bin/env bash
# The pump bench at a crossing of the passives against the devices, run by hand.
#
# signoff sim refuses the pump bench with --at rfactor or --at cfactor, because the deck itself
# names neither (every resistor and capacitor is in pll_bias and pll_qpdcp). This script stands
# in for that run in `make crossings`: signoff writes and runs the pump deck at the corner and
# temperatures asked for, and each deck it wrote is run again by ngspice with its .param rfactor
# and cfactor lines set to the crossing's values. It writes passives.csv in the output folder
# (figure, where, value), one line a temperature, and fails on a missing deck or an unread figure.
#
#   benches/pump_passives.sh --corner ss --at rfactor=0.8 --at cfactor=0.8 --at temp=0,105 --out DIR
set -euo pipefail

fail() { echo "pump_passives: $*" >&2; exit 1; }

corner="" rfactor="" cfactor="" temps="" out=""
while [ $# -gt 0 ]; do
  case "$1" in
    --corner) corner=$2; shift 2 ;;
    --at)
      case "$2" in
        rfactor=*) rfactor=${2#rfactor=} ;;
        cfactor=*) cfactor=${2#cfactor=} ;;
        temp=*) temps=${2#temp=} ;;
        *) fail "unknown setting $2" ;;
      esac
      shift 2 ;;
    --out) out=$2; shift 2 ;;
    *) fail "unknown argument $1" ;;
  esac
done
[ -n "$corner" ] && [ -n "$rfactor" ] && [ -n "$cfactor" ] && [ -n "$temps" ] && [ -n "$out" ] \
  || fail "usage: pump_passives.sh --corner C --at rfactor=R --at cfactor=C --at temp=T[,T] --out DIR"
[[ $rfactor =~ ^[0-9.]+$ && $cfactor =~ ^[0-9.]+$ ]] || fail "rfactor and cfactor must be numbers"

# the decks as signoff writes them at the corner's own passives; its verdict there is not this
# run's, so a missed row there is said and the decks still run below
signoff sim signoff/pll.toml pump --corner "$corner" --at "temp=$temps" --out "$out" -j 1 \
  || echo "pump_passives: signoff sim pump at $corner, temp=$temps exited non-zero at the corner's own passives" >&2

decks=("$out"/spec/pump/*/run.sp)
[ -f "${decks[0]}" ] || fail "signoff wrote no pump deck under $out/spec/pump"
expected=$(tr ',' '\n' <<< "$temps" | grep -c .)
[ "${#decks[@]}" -eq "$expected" ] || fail "${#decks[@]} decks for $expected temperatures"

init=$(cd "$out/spice" 2> /dev/null && pwd) && [ -f "$init/.spiceinit" ] || fail "no ngspice start-up file under $out/spice"

echo "figure,where,value" > "$out/passives.csv"
for deck in "${decks[@]}"; do
  folder=$(dirname "$deck")
  temp=$(sed -n 's/^\.temp //p' "$deck" | head -n 1)
  [ -n "$temp" ] || fail "no .temp in $deck"
  grep -q '^\.param rfactor=' "$deck" && grep -q '^\.param cfactor=' "$deck" || fail "no passive parameters in $deck"
  sed -e "s/^\.param rfactor=.*/.param rfactor=$rfactor/" -e "s/^\.param cfactor=.*/.param cfactor=$cfactor/" \
    -e "1s/.*/* pump deck at $corner, $temp C with rfactor $rfactor and cfactor $cfactor (benches\/pump_passives.sh)/" \
    "$deck" > "$folder/passives.sp"
  # signoff's ngspice start-up file (the kit's OSDI models, one thread) lies in its spice folder
  (cd "$folder" && SPICE_USERINIT_DIR="$init" ngspice -b passives.sp > passives.log 2>&1) \
    || fail "ngspice failed on $folder/passives.sp"
  copy=$(awk '$1 == "icp_copy" && $2 == "=" { print $3 }' "$folder/passives.log")
  [[ $copy =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no icp_copy in $folder/passives.log"
  figures=$(awk '$2 == "=" && ($1 == "icp_ua" || $1 == "ib_ua" || $1 == "settle_pct") { printf "%s=%.4g ", $1, $3 }' "$folder/passives.log")
  echo "pump $corner temp=$temp rfactor=$rfactor cfactor=$cfactor: icp_copy=$copy $figures"
  echo "pump.icp_copy,$corner temp=$temp rfactor=$rfactor cfactor=$cfactor,$copy" >> "$out/passives.csv"
done
