#!/usr/bin/env bash
# Ring bench: tuning curves of every band with the ring's real load, and the FD step a pulse
set -euo pipefail

fail() { echo "ring: $*" >&2; exit 1; }

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CFACTOR SIGNOFF_CORNER SIGNOFF_TEMP; do
  [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
done
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
cd "$SIGNOFF_DIR"

# filter capacitors as the netlist has them
read -r c_main c_shunt < <(awk -v f="$SIGNOFF_CFACTOR" 'tolower($1) == ".subckt" && tolower($2) == "pll_filter" {
  for (i = 3; i <= NF; i++) if (split($i, kv, "=") == 2 && kv[2] ~ /p$/) value[kv[1]] = substr(kv[2], 1, length(kv[2]) - 1) * 1e-12 * f
}
END { if (("c" in value) && ("c1" in value)) print value["c"], value["c1"] }' "$SIGNOFF_NETLIST")
[ -n "${c_shunt:-}" ] || fail "cannot read c and c1 of pll_filter from $SIGNOFF_NETLIST"

# ngspice in batch mode; its CPU seconds are added to cpu_total
cpu_total=0
# The tuning deck retries a run that stopped short and says so, and says "failed" when the retry
# stops short too, so aborted runs are allowed in a log with retries and no failure.
run_ngspice() {
  local deck=$1 log=$2 status=0 TIMEFORMAT='%U %S'
  { time ngspice -b "$deck" > "$log" 2>&1 ; } 2> "$deck.cpu" || status=$?
  local aborted retried
  aborted=$(grep -ciE "simulation\(s\) aborted" "$log" || true)
  retried=$(grep -c "^retried " "$log" || true)
  if [ $status -ne 0 ] || { [ "$aborted" -gt 0 ] && [ "$retried" -eq 0 ]; } \
    || grep -qiE "unable to open|simulation interrupted|^error|^failed " "$log"; then
    tail -n 20 "$log" >&2
    fail "ngspice failed on $deck (exit $status); see $SIGNOFF_DIR/$log"
  fi
  cpu_total=$(awk -v total="$cpu_total" '{ print total + $1 + $2 }' "$deck.cpu")
}

# control window: VMID +- 0.125 V, the pump's saturated range
vmid=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", vdd / 2 }')
vctrls=$(awk -v m="$vmid" 'BEGIN { for (k = -2; k <= 2; k++) printf "%.4f ", m + k * 0.0625 }')
bands=$(seq 0 15 | tr '\n' ' ')

# tuning curves
{
  echo "* ring tuning curves at $SIGNOFF_CORNER, $SIGNOFF_TEMP C"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  sed -e "s/@BANDS@/$bands/" -e "s/@VCTRLS@/$vctrls/" "$root/benches/decks/ring_curves.sp"
  echo ".end"
} > ring_curves.sp
run_ngspice ring_curves.sp ring_curves.log
grep '^point ' ring_curves.log > ring_points.txt || true
[ "$(wc -l < ring_points.txt)" -eq 80 ] || fail "the tuning run gave $(wc -l < ring_points.txt) of 80 points; see ring_curves.log"
awk 'NF != 6 { exit 1 } { for (i = 4; i <= 6; i++) if ($i !~ /^[0-9.]+[eE][+-]?[0-9]+$/ || $i <= 0) exit 1 }' ring_points.txt \
  || fail "a tuning point has no frequency; see ring_curves.log"

# A point whose two half windows differ by more than 0.2 % had not settled.
settle=$(awk '{ d = 100 * ($5 / $6 - 1); if (d < 0) d = -d; if (d > worst) worst = d } END { printf "%.4f", worst }' ring_points.txt)
echo "settle_err_max_pct = $settle"
awk -v s="$settle" 'BEGIN { exit !(s <= 0.2) }' || fail "a tuning point had not settled ($settle % between the halves of its window)"

{
  echo "# ring bench, corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C, VDD $SIGNOFF_VDD V"
  echo "# band vctrl_v freq_hz"
  sort -k2,2n -k3,3g ring_points.txt | awk '{ printf "%d %.4f %.6e\n", $2, $3, $4 }'
} > ring_curves.txt

# FD pulse charge on a known beat
{
  echo "* fd beat at $SIGNOFF_CORNER, $SIGNOFF_TEMP C"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat "$root/benches/decks/fd_beat.sp"
  echo ".end"
} > fd_beat.sp
run_ngspice fd_beat.sp fd_beat.log
read -r fd_from fd_to < <(awk '$1 == "fd_window" { print $2, $3 }' fd_beat.log)
[ -n "${fd_to:-}" ] || fail "the fd run printed no window; see fd_beat.log"
"$measure" fd --wave fd_beat.txt --current 'i(vvint)' --from "$fd_from" --to "$fd_to" --sign -1 > fd.txt \
  || { cat fd.txt; fail "the FD comparator did not fire exactly one DN pulse in the beat"; }
cat fd.txt
qfd=$(awk '$1 == "fd_charge_pc" { print $3 * 1e-12 }' fd.txt)

# curves, overlap, reach and the FD step
"$measure" ring --curves ring_curves.txt --vmid "$vmid" --qfd "$qfd" --c "$c_main" --c1 "$c_shunt"
echo "cpu_s = $cpu_total"
