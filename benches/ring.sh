#!/usr/bin/env bash
# Ring bench: tuning curves of every band with the ring's real load, and the FD step a pulse
set -euo pipefail

bench=ring
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_RFACTOR SIGNOFF_CFACTOR SIGNOFF_CORNER SIGNOFF_TEMP
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
cd "$SIGNOFF_DIR"
slots=${RING_JOBS:-3}

# filter capacitors as the netlist has them
filter=$(filter_values)
read -r _ c_main c_shunt <<< "$filter"

# control window: VMID +- 0.125 V, the pump's saturated range
vmid=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", vdd / 2 }')

# Tuning curves on the characterisation's staircase, from the top of the window down. Each window
# holds five periods of its point with a tenth to spare, so that four whole periods fall inside
# and its two halves show whether the point had settled. The first band of each deck gets a
# window sized at ss and 0 C. The settling times are longer than the characterisation's, since
# at ss and 105 C the halves of the third point differed by 0.19 % with those.
read -r v0 v1 v2 v3 v4 < <(awk -v m="$vmid" 'BEGIN { for (k = 2; k >= -2; k--) printf "%.4f ", m + k * 0.0625; print "" }')
ring_deck() {
  sed -e "s/@BANDS@/$2/" -e "s/@FIRST_WINDOW@/$3/" -e "s/@FIRST_STEP@/$4/" -e "s/@PERIODS@/5.5/g" \
    -e "s/@V0@/$v0/" -e "s/@V1@/$v1/" -e "s/@V2@/$v2/" -e "s/@V3@/$v3/" -e "s/@V4@/$v4/" \
    -e "s/@SETTLE0@/1.0e-9/" -e "s/@SETTLE1@/0.7e-9/" -e "s/@SETTLE2@/1.0e-9/" -e "s/@SETTLE3@/1.5e-9/" \
    -e "s/@SETTLE4@/2.5e-9/" "$root/benches/decks/char_ring.sp" | deck "$1" "ring tuning curves"
}
ring_deck ring_a "15 14 13 12 11" 1.17e-9 1.2e-12
ring_deck ring_b "10 9 8 7 6" 2.17e-9 2.0e-12
ring_deck ring_c "5 4 3 2 1 0" 3.33e-9 3.0e-12
for name in ring_c ring_a ring_b; do start "$name"; done
finish ring_a ring_b ring_c

: > ring_points.txt
for band in $(seq 0 15); do
  awk -v b="$band" '$1 == "window" && $2 == b { print $3, $4, $5 }' ring_a.log ring_b.log ring_c.log > "ring_$band.windows"
  "$measure" char ring --wave "ring_$band" --clock 'v(cko)' --vdd "$SIGNOFF_VDD" --band "$band" \
    --windows "ring_$band.windows" --halves >> ring_points.txt 2> "ring_$band.err" \
    || { cat "ring_$band.err" >&2; fail "no frequency for band $band"; }
done
[ "$(wc -l < ring_points.txt)" -eq 80 ] || fail "the tuning runs gave $(wc -l < ring_points.txt) of 80 points"
awk 'NF != 5 { exit 1 } { for (i = 3; i <= 5; i++) if ($i !~ /^[0-9.]+[eE][+-]?[0-9]+$/ || $i <= 0) exit 1 }' ring_points.txt \
  || fail "a tuning point has no frequency; see ring_points.txt"

# A point whose two half windows differ by more than 0.2 % had not settled.
settle=$(awk '{ d = 100 * ($4 / $5 - 1); if (d < 0) d = -d; if (d > worst) worst = d } END { printf "%.4f", worst }' ring_points.txt)
echo "settle_err_max_pct = $settle"
awk -v s="$settle" 'BEGIN { exit !(s <= 0.2) }' || fail "a tuning point had not settled ($settle % between the halves of its window)"

{
  echo "# ring bench, corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C, VDD $SIGNOFF_VDD V"
  echo "# band vctrl_v freq_hz"
  sort -k1,1n -k2,2g ring_points.txt | awk '{ printf "%d %.4f %.6e\n", $1, $2, $3 }'
} > ring_curves.txt
awk '!/^#/ && $1 == band && $3 <= last { exit 1 } !/^#/ { band = $1; last = $3 }' ring_curves.txt \
  || fail "a band's frequency does not rise with VCTRL; see ring_curves.txt"

# FD pulse charge on a known beat
deck fd_beat "fd beat" < "$root/benches/decks/fd_beat.sp"
run fd_beat
read -r fd_from fd_to < <(awk '$1 == "fd_window" { print $2, $3 }' fd_beat.log)
[ -n "${fd_to:-}" ] || fail "the fd run printed no window; see fd_beat.log"
"$measure" fd --wave fd_beat.txt --current 'i(vvint)' --from "$fd_from" --to "$fd_to" --sign -1 > fd.txt \
  || { cat fd.txt; fail "the FD comparator did not fire exactly one DN pulse in the beat"; }
cat fd.txt
qfd=$(awk '$1 == "fd_charge_pc" { print $3 * 1e-12 }' fd.txt)

# curves, overlap, reach and the FD step
"$measure" ring --curves ring_curves.txt --vmid "$vmid" --qfd "$qfd" --c "$c_main" --c1 "$c_shunt"
echo "cpu_s = $cpu_total"
