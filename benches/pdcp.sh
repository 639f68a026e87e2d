#!/usr/bin/env bash
# Detector and pump at lock over the control window and 20 mismatch seeds, and the reference spur at ss
set -euo pipefail

bench=pdcp
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VTSIGMA
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
cd "$SIGNOFF_DIR"

slots=${PDCP_JOBS:-2}
seeds=$(seq 1 20)
cells="pll_qpdcp pll_filter pll_bias pll_fdcp pll_ring"
vdd=$SIGNOFF_VDD
vmid=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')

# points: name, VCTRL and trim code
points=$(awk -v m="$vmid" 'BEGIN {
  printf "bottom %.4f 16\nmid %.4f 16\ntop %.4f 16\ncode0 %.4f 0\ncode31 %.4f 31\n", m - 0.125, m, m + 0.125, m, m
}')

# point_sources VCTRL CODE: the control lines that set one point
point_sources() {
  echo "alter vvctrl dc = $1"
  for bit in 0 1 2 3 4; do
    if (( ($2 >> bit) & 1 )); then echo "alter vt$bit dc = $vdd"; else echo "alter vt$bit dc = 0"; fi
  done
}

# lock_deck NAME TITLE NETLIST NODESET CONTROL: the lock deck with its nodeset line and control lines
# The stopped ring is left out here. VCTRL is held by a source, so the ring's gates draw nothing
# through Vpump, and its 52 devices only slow every iteration. The model bench's noise estimate
# reads the same deck with the ring in it, so the deck itself keeps it.
lock_deck() {
  NODESET=$4 CONTROL=$5 awk '$0 == "@NODESET@" { print ENVIRON["NODESET"]; next }
    $0 == "@POINTS@" { print ENVIRON["CONTROL"]; next } $1 == "xring" { next } { print }' \
    "$root/benches/decks/pdcp_lock.sp" | deck "$1" "$2" "$3"
}

# mismatch netlists, every device of the simulated blocks with its own draw
vtsigma_mv=""
for seed in $seeds; do
  "$measure" mismatch --netlist "$SIGNOFF_NETLIST" --cells "$cells" --seed "$seed" --vtsigma "$SIGNOFF_VTSIGMA" \
    --out "mismatch_$seed.spice" --draws "draws_$seed.txt" > "mismatch_$seed.txt" \
    || fail "the mismatch netlist of seed $seed failed"
  sigma=$(awk '$1 == "vtsigma_mv" { print $3 }' "mismatch_$seed.txt")
  [ -n "$sigma" ] || fail "mismatch_$seed.txt gives no vtsigma_mv"
  [ -z "$vtsigma_mv" ] || [ "$sigma" = "$vtsigma_mv" ] || fail "seed $seed has a sigma of $sigma mV, not $vtsigma_mv"
  vtsigma_mv=$sigma
done

# seed 0's operating point at each point, as nodesets for every lock run at that point
# Source stepping is asked for ahead of gmin stepping. From scratch, dynamic gmin stepping took
# about 1,700 iterations a point and failed at the top of the window, where source stepping then
# took over, while source stepping alone takes 200 to 350 (tt, ss and ff).
control=$(echo "set filetype=ascii"
  echo "option gminsteps=0"
  while read -r point vctrl code; do
    point_sources "$vctrl" "$code"
    echo "op"
    echo "write op_$point.raw all"
    echo "destroy all"
  done <<< "$points"
  echo "rusage totiter")
lock_deck op "detector and pump operating points" "$SIGNOFF_NETLIST" "" "$control"
run op
while read -r point vctrl code; do nodesets "op_$point.raw" > "op_$point.sp"; done <<< "$points"

# lock points without mismatch and at every seed, one run a point
# The charge is counted up to the end of the run, which the measurement wants at least 0.4 ns
# after CK_q (2.1 ns) with the pumps off, so the run ends at 2.55 ns.
rm -f runs.txt lock_*.txt
names=""
for seed in 0 $seeds; do
  netlist=$SIGNOFF_NETLIST
  [ "$seed" = 0 ] || netlist=mismatch_$seed.spice
  while read -r point vctrl code; do
    name=lock_${seed}_$point
    lock_deck "$name" "detector and pump at lock, seed $seed, $point" "$netlist" ".include op_$point.sp" \
      "$(point_sources "$vctrl" "$code"; echo "tran 1p 2.55n 0 5p"; echo "wrdata $name.txt v(ref) v(cki) v(ckq) i(vpump)"
        echo "rusage totiter tranpoints")"
    echo "$seed $point $vctrl $code $name.txt" >> runs.txt
    names="$names $name"
  done <<< "$points"
done
for name in $names; do start "$name"; done
finish $names
check_waves $(awk '{ print $5 }' runs.txt)

"$measure" pdcp --runs runs.txt --vdd "$vdd" --table locks.txt > pdcp_figures.txt 2> pdcp_figures.err \
  || { cat pdcp_figures.err >&2; fail "the lock-point measurement failed"; }
cat pdcp_figures.txt
echo "vtsigma_mv = $vtsigma_mv"
echo "first_seed = $(echo $seeds | awk '{ print $1 }')"
echo "last_seed = $(echo $seeds | awk '{ print $NF }')"

# ngspice's own counts, which follow the CPU better than its seconds on a shared machine
awk '$1 == "Total" && $2 == "iterations" { print "op_iterations =", $4 }' op.log
awk '$1 == "Total" && $2 == "iterations" { iterations += $4 } $1 == "Transient" && $2 == "timepoints" { points += $4 }
  END { print "lock_iterations =", iterations; print "lock_points =", points }' $(for name in $names; do echo "$name.log"; done)

if [ "$SIGNOFF_CORNER" = ss ]; then
  # ring tuning as in the loop bench: the band nearest 7 GHz at VMID, then two points in it
  band_nearest 7e9
  # The gain comes from a second short run 20 mV towards 7 GHz. Both points carry the same early
  # drift of the bank nodes, which the slope cancels, and the lock VCTRL is only needed to a few mV.
  frequency_of_band "$band"
  second=$(awk -v f="$frequency" -v vmid="$vmid" 'BEGIN { printf "%.4f", vmid + (f < 7e9 ? 0.02 : -0.02) }')
  tuning gain "$band" "$second" 1n 4.5n
  read -r vlock kvco < <(cat "band$band.txt" gain.txt | awk -v target=7e9 'NR == 1 { v1 = $3; f1 = $4 } NR == 2 { v2 = $3; f2 = $4 }
    END { if (NR != 2 || (f2 - f1) * (v2 - v1) <= 0) exit 1
          printf "%.4f %.6e\n", v1 + (target - f1) * (v2 - v1) / (f2 - f1), (f2 - f1) / (v2 - v1) }') \
    || fail "band $band does not tune with VCTRL; see gain.log"

  # trimmed pump code of the band at N = 28
  code=$(sed -n "s/^ *{4'd$band, 2'd3}: return 5'd\([0-9][0-9]*\);.*/\1/p" "$root/rtl/pll_trim_table.svh")
  [ -n "$code" ] || fail "rtl/pll_trim_table.svh has no code for band $band at N = 28"

  # the worst seed's lock offset at the lock VCTRL, between its window points
  worst=$(figure worst_seed pdcp_figures.txt)
  offset=$(awk -v seed="$worst" -v v="$vlock" '
    $1 == seed && ($2 == "bottom" || $2 == "mid" || $2 == "top") { n++; x[n] = $3; y[n] = $10 }
    END {
      if (n != 3) exit 1
      for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (x[j] < x[i]) {
        t = x[i]; x[i] = x[j]; x[j] = t; t = y[i]; y[i] = y[j]; y[j] = t }
      k = (v <= x[2]) ? 1 : 2
      printf "%.4e", (y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k])) * 1e-12
    }' locks.txt) || fail "locks.txt lacks the window points of seed $worst"
  netlist=$SIGNOFF_NETLIST
  [ "$worst" = 0 ] || netlist=mismatch_$worst.spice

  # six cycles at the lock offset with the filter free, the ripple over the last three
  cycles=6
  edges=$(awk -v offset="$offset" -v n=$cycles 'BEGIN { for (k = 0; k < n; k++) printf "%.5e ", 1.1e-9 + 4e-9 * k + offset }')
  ref=$(awk -v edges="$edges" 'BEGIN {
    n = split(edges, e, " ")
    printf "0 0"
    for (k = 1; k <= n; k++) printf " %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", e[k], e[k] + 20e-12, e[k] + 2e-9, e[k] + 2.02e-9
  }')
  from=$(awk -v n=$cycles 'BEGIN { printf "%.4e", 1.1e-9 + 4e-9 * (n - 3) - 1.5e-9 }')
  stop=$(awk -v n=$cycles 'BEGIN { printf "%.4e", 1.1e-9 + 4e-9 * n - 1.5e-9 }')
  sed -e "s/@REF@/$ref/" -e "s/@VLOCK@/$vlock/g" -e "s/@TSTOP@/$stop/" -e "s/@OUT@/spur.txt/" \
    -e "s/@T0@/$(( code & 1 ))/" -e "s/@T1@/$(( (code >> 1) & 1 ))/" -e "s/@T2@/$(( (code >> 2) & 1 ))/" \
    -e "s/@T3@/$(( (code >> 3) & 1 ))/" -e "s/@T4@/$(( (code >> 4) & 1 ))/" \
    -e "s/@B0@/$(( band & 1 ))/" -e "s/@B1@/$(( (band >> 1) & 1 ))/" -e "s/@B2@/$(( (band >> 2) & 1 ))/" \
    -e "s/@B3@/$(( (band >> 3) & 1 ))/" "$root/benches/decks/pdcp_spur.sp" \
    | deck spur "reference spur, seed $worst, band $band, code $code" "$netlist"
  run spur
  check_waves spur.txt
  "$measure" spur --wave spur.txt --vctrl 'v(vctrl)' --fref 250e6 --kvco "$kvco" --from "$from" --cycles 3 \
    > spur_figures.txt 2> spur_figures.err || { cat spur_figures.err >&2; fail "the spur measurement failed"; }
  cat spur_figures.txt
  echo "spur_band = $band"
  echo "spur_code = $code"
  echo "spur_vctrl_v = $vlock"
  awk -v k="$kvco" 'BEGIN { printf "spur_kvco_ghz_per_v = %.4f\n", k / 1e9 }'
  awk -v o="$offset" 'BEGIN { printf "spur_offset_ps = %.2f\n", o * 1e12 }'
fi

echo "cpu_s = $cpu_total"
