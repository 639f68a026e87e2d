#!/usr/bin/env bash
# Pump, bias, filter R, detector flop and divider noise at lock, in the loop model's noise file format
# usage: noise_pdcp.sh TRIM VCTRL OUTFILE
set -euo pipefail

bench=noise_pdcp
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

[ $# -eq 3 ] || fail "usage: noise_pdcp.sh TRIM VCTRL OUTFILE"
trim=$1
vlock=$2
outfile=$(realpath -m "$3")
[[ $trim =~ ^[0-9]+$ ]] && [ "$trim" -le 31 ] || fail "the trim code must be 0 to 31, not '$trim'"
[[ $vlock =~ ^0?\.[0-9]+$ ]] || fail "VCTRL must be a voltage below 1 V, not '$vlock'"
require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RFACTOR SIGNOFF_CFACTOR
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
mkdir -p "$SIGNOFF_DIR/noise_pdcp"
cd "$SIGNOFF_DIR/noise_pdcp"
rm -f "$outfile" noise.txt

vdd=$SIGNOFF_VDD
half=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')
fref=250e6
bits=()
for bit in 0 1 2 3 4; do bits+=("-e" "s/@T$bit@/$(( (trim >> bit) & 1 ))/"); done

# point_at RAW TIME: the first point at or after TIME of an ASCII raw file, as a raw file of one point
point_at() {
  awk -v at="$2" '
    !values { print; if ($0 ~ /^Values:/) values = 1; if ($1 == "No." && $2 == "Variables:") n = $3; next }
    $0 ~ /^ *[0-9]+\t/ { row = 0; keep = 0; if (!done && $2 + 0 >= at + 0) { keep = 1; done = 1 } }
    keep { if (row == 0) sub(/^ *[0-9]+/, " 0"); print; if (++row == n) keep = 0 }
    END { if (!done) exit 1 }' "$1" | sed 's/^No. Points:.*/No. Points: 1/'
}

# lock transient: one window at the lock VCTRL and trim code, with every node at an instant
# inside the window (1.6 ns, REF, CK_i high and CK_q low) and outside it (2.5 ns, all three high)
control=$(echo "alter vvctrl dc = $vlock"
  for bit in 0 1 2 3 4; do
    if (( (trim >> bit) & 1 )); then echo "alter vt$bit dc = $vdd"; else echo "alter vt$bit dc = 0"; fi
  done
  echo "set filetype=ascii"
  echo "tran 1p 2.51n 0 5p"
  echo "wrdata window.txt v(xqpdcp.up) v(xqpdcp.dn)"
  echo "write lock.raw all")

# The corners of a dummy source every 2 ps hold the steps short over the flops' set edges (REF
# at 0.6 ns, CK_i at 1.1 ns). With 5 ps steps each edge had two samples and 13 % less slope.
grid=$(awk 'BEGIN {
  printf "Vgrid grid 0 PWL(0 0"
  for (k = 0; k <= 40; k++) printf " %.3fn %s", 0.6 + 0.002 * k, k % 2 ? "1m" : "0"
  for (k = 0; k <= 40; k++) printf " %.3fn %s", 1.1 + 0.002 * k, k % 2 ? "0" : "1m"
  print ")\nRgrid grid 0 1e9" }')
NODESET=$grid CONTROL=$control awk '$0 == "@NODESET@" { print ENVIRON["NODESET"]; next }
  $0 == "@POINTS@" { print ENVIRON["CONTROL"]; next } { print }' "$root/benches/decks/pdcp_lock.sp" \
  | deck lock "detector and pump at lock, code $trim, VCTRL $vlock V"
run lock
check_waves window.txt
point_at lock.raw 1.6e-9 > inside.raw || fail "lock.raw has no point at 1.6 ns"
point_at lock.raw 2.5e-9 > outside.raw || fail "lock.raw has no point at 2.5 ns"

# noise into VCTRL inside and outside the window
for state in inside outside; do
  nodesets "$state.raw" > "$state.nodesets"
  if [ $state = inside ]; then levels=(-e "s/@REF@/1/" -e "s/@CKI@/1/" -e "s/@CKQ@/0/"); else
    levels=(-e "s/@REF@/1/" -e "s/@CKI@/1/" -e "s/@CKQ@/1/"); fi
  sed "${levels[@]}" "${bits[@]}" -e "s/@VCTRL@/$vlock/" -e "s/@OUT@/pump_$state.txt/" \
    -e "/@NODESET@/{r $state.nodesets" -e "d}" "$root/benches/decks/noise_pump.sp" \
    | deck "pump_$state" "noise into VCTRL $state the window, code $trim"
  run "pump_$state"
  check_waves "pump_$state.txt"
done

# The flops must hold their window state at each point, or the noise belongs to another one.
awk -v half="$half" '$1 == "v(xqpdcp.up)" || $1 == "v(xqpdcp.dn)" { print FILENAME, $1, $3 > "/dev/stderr"
    n[FILENAME]++; if ((FILENAME ~ /inside/) != ($3 > half)) bad = 1 }
  END { if (bad || n["pump_inside.log"] != 2 || n["pump_outside.log"] != 2) exit 1 }' pump_inside.log pump_outside.log \
  2> states.txt || { cat states.txt >&2; fail "a detector flop is in the wrong state at a noise point"; }

read -r resistance capacitance _ < <(filter_values)
run_tool current "the noise current measurement" "$measure" pdcp-noise current --inside pump_inside.txt \
  --outside pump_outside.txt --window window.txt --up 'v(xqpdcp.up)' --dn 'v(xqpdcp.dn)' --vdd "$vdd" \
  --fref "$fref" --r "$resistance" --c "$capacitance" --temp "$SIGNOFF_TEMP" --out noise.txt
cat current.err current.txt

# trip_steps STAGE...: control lines that find each held inverter's trip point within 0.1 V of
# VDD/2 in 5 mV steps; a stage is NAME:SOURCE:NODE
trip_steps() {
  local stage name source node
  for stage in "$@"; do
    IFS=: read -r name source node <<< "$stage"
    awk -v h="$half" -v s="$source" 'BEGIN { printf "dc %s %.4f %.4f 0.005\n", s, h - 0.1, h + 0.1 }'
    echo "meas dc trip_$name when $node=$half"
    echo "alter $source dc = \$&trip_$name"
    echo "destroy all"
  done
}

# noise_steps STAGE...: control lines that print each output and write its noise up to 1 THz
noise_steps() {
  local stage name source node
  echo "op"
  for stage in "$@"; do IFS=: read -r name source node <<< "$stage"; echo "print $node"; done
  for stage in "$@"; do
    IFS=: read -r name source node <<< "$stage"
    echo "noise $node $source dec 10 1e4 1e12"
    echo "setplot noise1"
    echo "wrdata edge_$name.txt onoise_spectrum"
    echo "destroy all"
  done
}

# check_edges LOG STAGE...: every output within 10 mV of VDD/2 at its noise point, and its noise written
check_edges() {
  local log=$1 stage name source node
  shift
  for stage in "$@"; do
    IFS=: read -r name source node <<< "$stage"
    awk -v node="$node" -v half="$half" '$1 == node && $2 == "=" { found = 1; if ($3 - half > 0.01 || half - $3 > 0.01) exit 1 }
      END { if (!found) exit 1 }' "$log" || fail "the output $node is not at VDD/2 at its noise point; see $(pwd)/$log"
    check_waves "edge_$name.txt"
  done
}

# The divider stage deck also finds the trip point of a detector flop's output inverter alone,
# because sweeps in the whole detector cost about 0.2 s a point. Both flops are the same cell
# and share that held QB level.
flop_stages=("up:vhold:v(xqpdcp.up)" "dn:vhold:v(xqpdcp.dn)")
divider_stages=("div2:vhold_div2:v(ck2)" "divm:vhold_divm:v(ckm)" "divq:vhold_divq:v(cki)")
sed -e "/@STEPS@/{r /dev/stdin" -e "d}" "$root/benches/decks/noise_divider_stages.sp" \
  <<< "$(trip_steps "flop:vhold_flop:v(q_flop)" "${divider_stages[@]}"; noise_steps "${divider_stages[@]}")" \
  | deck stages "divider stage output noise at the trip point"
run stages
for stage in flop div2 divm divq; do
  grep -q "^trip_$stage *=" stages.log || fail "no trip point for $stage; see $(pwd)/stages.log"
done
check_edges stages.log "${divider_stages[@]}"
trip=$(awk '$1 == "trip_flop" && $2 == "=" { print $3 }' stages.log)

sed "${bits[@]}" -e "s/@VCTRL@/$vlock/" -e "s/@TRIP@/$trip/" -e "/@STEPS@/{r /dev/stdin" -e "d}" \
  "$root/benches/decks/noise_flops.sp" <<< "$(noise_steps "${flop_stages[@]}")" \
  | deck flops "detector flop output noise at the trip point"
run flops
check_edges flops.log "${flop_stages[@]}"

# edge slopes: the detector flops from the lock transient, the dividers from an ideal 7 GHz clock
sed -e "s/@OUT@/divider_edges.txt/" "$root/benches/decks/noise_divider_edges.sp" \
  | deck divider_edges "divider chain at M = 7, 7 GHz"
run divider_edges
check_waves divider_edges.txt
run_tool flop_sigma "the detector flops' edge noise" "$measure" pdcp-noise edges --name detector_flops --vdd "$vdd" \
  --fref "$fref" --after 0.5e-9 --edges "edge_up.txt:window.txt:v(xqpdcp.up) edge_dn.txt:window.txt:v(xqpdcp.dn)" \
  --append noise.txt
cat flop_sigma.err flop_sigma.txt
run_tool divider_sigma "the dividers' edge noise" "$measure" pdcp-noise edges --name dividers --vdd "$vdd" \
  --fref "$fref" --after 0.6e-9 --append noise.txt \
  --edges "edge_div2.txt:divider_edges.txt:v(ck2) edge_divm.txt:divider_edges.txt:v(ckm) edge_divq.txt:divider_edges.txt:v(cki)"
cat divider_sigma.err divider_sigma.txt

cp noise.txt "$outfile"
echo "pdcp_noise_cpu_s = $cpu_total"
