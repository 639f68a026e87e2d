#!/usr/bin/env bash
# Free-running ring's timing noise from its impulse sensitivity and .noise at the cycle's bias points
set -euo pipefail

bench=noise_ring
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

usage="usage: noise_ring.sh BAND VCTRL OUT_NOISE"
[ $# -eq 3 ] || fail "$usage"
band=$1
vctrl=$2
[[ $band =~ ^[0-9]+$ && $band -le 15 ]] || fail "BAND must be 0 to 15, not '$band'"
[[ $vctrl =~ ^[0-9]*\.[0-9]+$ ]] || fail "VCTRL must be a voltage such as 0.3686, not '$vctrl'"
require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
measure=${PLL_MEASURE:-$root/build/cmake/tools/measure/pll_measure}
[ -x "$measure" ] || fail "$measure is missing; run make first"
out=$(realpath -m "$3")
slots=${NOISE_RING_JOBS:-2}
work="$SIGNOFF_DIR/noise_ring"
rm -rf "$work"
mkdir -p "$work/noise"
cd "$work"
vdd=$SIGNOFF_VDD

# Method settings. Twenty phases a node, kicks three cycles apart and three kicked decks keep the
# four long transients near 23 ns each. A kick is a 2 ps triangle of 1 fC, a few percent of a
# stage's swing charge. The ring runs at its steady amplitude from about 1 ns.
phases=20
spacing=3
charge=1e-15
start=1.1e-9
decks="a b c"

# Probe copy of the ring: stage 1's internal nodes become ports of renamed subcircuits, so the
# kicks and the holding sources can reach them. The cells themselves stay as they are.
awk '
  function extend(ports) { print $0, ports }
  tolower($1) == ".subckt" && tolower($2) == "pll_ring_stage" { stage = 1; $2 = "pll_ring_stage_probe"; extend("sp c0 c1 c2 c3"); found++; next }
  tolower($1) == ".subckt" && tolower($2) == "pll_ring" { ring = 1; $2 = "pll_ring_probe"; extend("n1 n3 sp1 sn1 foot1 PB c0_1 c1_1 c2_1 c3_1"); found++; next }
  (stage || ring) && /^\+/ { broken = 1 }
  stage && tolower($1) == ".ends" { print ".ends pll_ring_stage_probe"; stage = 0; next }
  ring && tolower($1) == ".ends" { print ".ends pll_ring_probe"; ring = 0; next }
  ring && tolower($1) == "xs1" && tolower($NF) == "pll_ring_stage" { $NF = "sp1 c0_1 c1_1 c2_1 c3_1 pll_ring_stage_probe"; print; found++; next }
  stage || ring { print }
  END { exit !(found == 3 && !broken && !stage && !ring) }
' "$SIGNOFF_NETLIST" > probe_cells.spice || fail "cannot make the probe copy of pll_ring from $SIGNOFF_NETLIST"
cat "$SIGNOFF_NETLIST" probe_cells.spice > probe.spice

# band levels; a band bit low leaves its switch on, so its capacitor node is kicked
levels=()
bank_nodes=""
for bit in 0 1 2 3; do
  if (( (band >> bit) & 1 )); then levels+=("{vdd}"); else levels+=(0); bank_nodes+=" c$bit"; fi
done

# ring_deck NAME STEP TSTOP WAVE VECTORS < kick sources
ring_deck() {
  local kicks
  kicks=$(cat)
  awk -v kicks="$kicks" '{ if ($0 == "@KICKS@") print kicks; else print }' "$root/benches/decks/noise_ring.sp" \
    | sed -e "s/@VCTRL@/$vctrl/" -e "s/@B0@/${levels[0]}/" -e "s/@B1@/${levels[1]}/" -e "s/@B2@/${levels[2]}/" \
      -e "s/@B3@/${levels[3]}/" -e "s/@STEP@/$2/g" -e "s/@TSTOP@/$3/" -e "s/@WAVE@/$4/" -e "s/@VECTORS@/$5/" \
    | deck "$1" "ring noise: band $band, VCTRL $vctrl" "$work/probe.spice"
}

# period at this point, from a short run
tuning pilot "$band" "$vctrl" 1n 4n
period=$(awk '{ print 1 / $4 }' pilot.txt)
step=$(awk -v t="$period" 'BEGIN { printf "%.4e", t / 200 }')

# Kick slots: each label gets its phases, and labels go to the shortest of the kicked decks. The
# last slot of a label gets a spare cycle, since the next label starts again at phase 0. PB is a
# bias node that takes several cycles to settle after a kick, so it gets four phases ten cycles
# apart. A half-charge copy of n1 on every other phase checks linearity, and zero-charge slots
# measure the numerical noise of a shift.
: > slots.txt
declare -A cycles_of
for name in $decks; do cycles_of[$name]=0; done
assign() {
  local label=$1 list=$2 cycles=$3 deck="" name k last total=0
  for name in $decks; do
    if [ -z "$deck" ] || [ ${cycles_of[$name]} -lt ${cycles_of[$deck]} ]; then deck=$name; fi
  done
  last=$(wc -w <<< "$list")
  for k in $list; do
    last=$(( last - 1 ))
    [ $last -eq 0 ] && [ "$cycles" -eq $spacing ] && cycles=$(( spacing + 1 ))
    echo "$deck $label $k $cycles" >> slots.txt
    total=$(( total + cycles ))
  done
  cycles_of[$deck]=$(( ${cycles_of[$deck]} + total ))
}
every=$(seq 0 $(( phases - 1 )))
quarters="0 $(( phases / 4 )) $(( phases / 2 )) $(( 3 * phases / 4 ))"
for node in n1 sp foot1 sn1; do assign "$node" "$every" $spacing; done
assign pb "$quarters" 10
for node in $bank_nodes; do assign "$node" "$every" $spacing; done
assign n1_half "$(seq 0 2 $(( phases - 1 )))" $spacing
assign zero "$quarters" $spacing
longest=$(printf '%s\n' "${cycles_of[@]}" | sort -n | tail -n 1)

# reference run, the bias points and the plan
tstop=$(awk -v s="$start" -v n="$longest" -v t="$period" 'BEGIN { printf "%.4e", s + (n + 3) * t * 1.03 }')
hold_nodes="n3 n1 sp sn1 foot1 pb c0 c1 c2 c3"
hold_vectors=$(for node in $hold_nodes; do printf 'v(%s) ' "$node"; done)
ring_deck reference "$step" "$tstop" reference "v(cko) $hold_vectors" < /dev/null
run reference
check_waves reference
run_tool plan "the kick plan" "$measure" isf-plan --reference reference --clock 'v(cko)' --vdd "$vdd" \
  --phases $phases --start $start --slots slots.txt --hold "$hold_vectors"
frequency=$(figure frequency_hz plan.txt)

# kicked runs: a triangle of the label's charge at each slot, of the plan's sign
node_of() { case $1 in n1_half | zero) echo n1 ;; *) echo "$1" ;; esac; }
charge_of() { case $1 in n1_half) awk -v q=$charge 'BEGIN { print q / 2 }' ;; zero) echo 0 ;; *) echo $charge ;; esac; }
charges=""
for label in $(awk '{ print $2 }' slots.txt | sort -u); do charges+="$label=$(charge_of "$label") "; done
for name in $decks; do
  count=0
  awk -v deck=$name '$1 == "kick" && $2 == deck { print $3, $5, $6 }' plan.txt | while read -r label time sign; do
    awk -v n="$(node_of "$label")" -v q="$(charge_of "$label")" -v t="$time" -v j="$((++count))" -v sign="$sign" \
      'BEGIN { printf "Ik%d 0 %s PWL(%.6e 0 %.6e %.6e %.6e 0)\n", j, n, t - 1e-12, t, sign * q / 1e-12, t + 1e-12 }'
  done | ring_deck "kicked_$name" "$step" "$tstop" "kicked_$name" "v(cko)"
done
for name in $decks; do start "kicked_$name"; done

# Bias points: every node of stage 1, n3 and PB held at the reference run's voltages at each
# phase. The current of each holding source, made a voltage by a unit CCVS, is the output of one
# .noise run, and each device whose drain is held there gives its own white and flicker parts.
# Devices of stage 1 by drain, source, source class and count. Stages 2 and 3 run as stage 1
# shifted by a third of a period, so stage 1's devices count three times, with its sn1 standing in
# for their shared SN and FOOT node. The enable device and PB's pair are there once. The bank's
# off switches, the precharge device and the output buffers are left out.
devices="nph sp vdd ring_head 3
npb sp vdd ring_head 3
npi n1 sp ring_inverter 3
nni n1 sn1 ring_inverter 3
nnf foot1 vss ring_foot 3
nnb foot1 vss ring_foot 3
nen sn1 foot1 ring_foot 1
nnm pb vss ring_bias 1
npm pb vdd ring_bias 1"
for node in $bank_nodes; do devices+=$'\n'"ns${node#c} $node vss ring_bank 3"; done
echo "$devices" > devices.txt
instance() { case $1 in nen | nnm | npm) echo "n.xring.$1" ;; *) echo "n.xring.xs1.$1" ;; esac; }
{
  echo "Vdd VDD 0 {vdd}"
  echo "Vctrl VCTRL 0 dc $vctrl ac 1"
  for bit in 0 1 2 3; do echo "Vb$bit B$bit 0 ${levels[$bit]}"; done
  echo "Vring_en RING_EN 0 {vdd}"
  echo "xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO n1 n3 sp sn1 foot1 pb c0 c1 c2 c3 pll_ring_probe"
  echo "Cw_cko CKO 0 {cwire}"
  for node in $hold_nodes; do echo "Vh_$node $node 0 0"; echo "Hh_$node i_$node 0 Vh_$node 1"; done
  echo ".control"
  echo "set noaskquit"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option numdgt=12"
  awk -v nodes="$hold_nodes" '$1 == "hold" {
    n = split(nodes, name, " ")
    print "echo hold " $2
    for (i = 1; i <= n; i++) printf "alter vh_%s dc = %s\n", name[i], $(i + 3) } ' plan.txt > holds.txt
  [ "$(grep -c '^echo hold' holds.txt)" -eq $phases ] || fail "the plan has no $phases hold points"
  for k in $(seq 0 $(( phases - 1 ))); do
    awk -v k=$k '/^echo hold/ { block++; next } block == k + 1' holds.txt
    for node in $(awk '{ print $2 }' devices.txt | sort -u); do
      echo "noise v(i_$node) vctrl dec 10 1e4 1e9 1"
      echo "setplot noise1"
      [ $k = 0 ] && [ $node = n1 ] && echo "display"
      columns=""
      for device in $(awk -v n=$node '$2 == n { print $1 }' devices.txt); do
        full=$(instance "$device")
        echo "let w_$device = onoise_$full^2 - onoise_${full}_1overf^2"
        echo "let f_$device = onoise_${full}_1overf^2"
        columns+=" w_$device f_$device"
      done
      echo "wrdata noise/${node}_$k.txt$columns"
      echo "destroy all"
    done
  done
  echo ".endc"
} > noise_body.txt
deck noise "ring device noise at the cycle's bias points" "$work/probe.spice" < noise_body.txt
start noise
kicked=$(for name in $decks; do printf 'kicked_%s ' $name; done)
finish $kicked noise
check_waves $kicked
# ngspice's notes on stderr can break into its stdout lines, so each analysis is checked by its table
for node in $(awk '{ print $2 }' devices.txt | sort -u); do
  for k in $(seq 0 $(( phases - 1 ))); do
    [ -s "noise/${node}_$k.txt" ] && [ "$(wc -l < "noise/${node}_$k.txt")" -eq 52 ] \
      || fail "no 51-point noise table for $node at phase $k; see noise.log"
  done
done

# ISF a node, then the checks
isf_files=$(for name in $decks; do printf 'isf_%s.out ' $name; done)
isf_txt=$(for name in $decks; do printf 'isf_%s.txt ' $name; done)
for name in $decks; do
  run_tool "isf_$name" "the ISF of deck $name" "$measure" isf --reference reference --kicked "kicked_$name" \
    --clock 'v(cko)' --vdd "$vdd" --plan plan.txt --deck $name --charges "$charges" --out "isf_$name.out"
  cat "isf_$name.txt"
done
run_tool linearity "the linearity check" "$measure" isf-linearity --isf "$isf_files" --label n1 --half n1_half
cat linearity.txt

# A half charge must give the same ISF within 5 %, and the zero-charge slots must shift the edges
# by under 2 % of a kick's rms shift.
linear=$(figure isf_linearity_pct linearity.txt)
awk -v x="$linear" 'BEGIN { exit !(x <= 5) }' || fail "the ISF at half charge differs by $linear %"
zero=$(cat $isf_txt | awk '$1 == "isf_zero_shift_rms_fs" { s += $3 * $3; n++ } END { if (n) print sqrt(s / n) }')
kick=$(cat $isf_txt | awk '$1 == "isf_shift_rms_fs" { s += $3 * $3; n++ } END { if (n) print sqrt(s / n) }')
[ -n "$zero" ] && [ -n "$kick" ] || fail "no zero-charge or kick shifts in the ISF output"
echo "isf_zero_ratio_pct = $(awk -v z="$zero" -v k="$kick" 'BEGIN { printf "%.3f", 100 * z / k }')"
awk -v z="$zero" -v k="$kick" 'BEGIN { exit !(z <= 0.02 * k) }' || fail "numerical noise of a shift ($zero fs) is not far below a kick's ($kick fs)"

# timing noise by source
run_tool ring_noise "the ring's timing noise" "$measure" ring-noise --isf "$isf_files" --devices devices.txt \
  --noise noise --frequency "$frequency" --out "$out"
cat ring_noise.txt
echo "ring_noise_cpu_s = $cpu_total"
