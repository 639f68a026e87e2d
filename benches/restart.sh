#!/usr/bin/env bash
# Detector restart: the first window after PD_EN rises, with REF ahead of CK_i and behind it
set -euo pipefail

fail() { echo "restart: $*" >&2; exit 1; }

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP; do
  [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
done
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
cd "$SIGNOFF_DIR"

# The first REF edge of the window is at 9 ns. REF leads by 100 ps only: the UP pulse then runs
# to the CK_q edge 1.1 ns later, so a 300 ps lead would exceed the 1.2 ns limit in a healthy
# detector.
declare -A first_cki=([ref_first]=9.1n [cki_first]=8.7n)

cpu_total=0
waves=""
for order in ref_first cki_first; do
  {
    echo "* detector restart, $order, at $SIGNOFF_CORNER, $SIGNOFF_TEMP C"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "s/@CKI@/${first_cki[$order]}/g" -e "s/@OUT@/restart_$order.txt/" "$root/benches/decks/restart_pdcp.sp"
    echo ".end"
  } > "restart_$order.sp"
  status=0
  rm -f "restart_$order.txt"
  { TIMEFORMAT='%U %S'; time ngspice -b "restart_$order.sp" > "restart_$order.log" 2>&1 ; } 2> "restart_$order.cpu" || status=$?
  if [ $status -ne 0 ] || grep -qiE "aborted|timestep too small|unable to open|simulation interrupted|^error" "restart_$order.log" \
    || [ ! -s "restart_$order.txt" ]; then
    tail -n 20 "restart_$order.log" >&2
    fail "ngspice failed on restart_$order.sp (exit $status); see $SIGNOFF_DIR/restart_$order.log"
  fi
  cpu_total=$(awk -v total="$cpu_total" '{ print total + $1 + $2 }' "restart_$order.cpu")
  waves="$waves restart_$order.txt"
done

"$measure" restart --waves "$waves" --en "v(en)" --up "v(xqpdcp.up)" --dn "v(xqpdcp.dn)" --vdd "$SIGNOFF_VDD"
echo "cpu_s = $cpu_total"
