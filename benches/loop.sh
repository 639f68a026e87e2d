#!/usr/bin/env bash
# Whole-loop bench: the transistor PLL at N = 28 with pll_ctrl in co-simulation
set -euo pipefail

bench=loop
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_RFACTOR SIGNOFF_CFACTOR SIGNOFF_CORNER \
  SIGNOFF_TEMP
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
model="$root/build/cmake/model/pll_model"
[ -x "$measure" ] || fail "$measure is missing; run make first"
[ -x "$model" ] || fail "$model is missing; run make first"
command -v iverilog > /dev/null || fail "iverilog is not installed"

cd "$SIGNOFF_DIR"

n=28
msel=3
# filter capacitors as the netlist has them, for the pump charge of each cycle
filter=$(filter_values)
read -r _ c_main c_shunt <<< "$filter"

# ring tuning: the band nearest 7 GHz at VMID, then VCTRL for 7 GHz in that band
vmid=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", vdd / 2 }')
band_nearest 7e9
cp "band$band.txt" bands.txt
first=$(awk -v b="$band" -v target=7e9 -v vmid="$vmid" '$2 == b { printf "%.4f", vmid + ($4 < target ? 0.02 : -0.02) }' bands.txt)
tuning preset "$band" "$vmid $first" 6n 9.5n
vpre=$(awk -v target=7e9 'NR == 1 { v1 = $3; f1 = $4 } NR == 2 { v2 = $3; f2 = $4 }
  END { if (f2 == f1) exit 1; printf "%.4f", v1 + (target - f1) * (v2 - v1) / (f2 - f1) }' preset.txt) \
  || fail "band $band does not tune with VCTRL; see preset.log"
tuning check "$band" "$vpre" 6n 9.5n
echo "preset_band = $band"
echo "preset_vctrl_v = $vpre"
echo "preset_freq_ghz = $(awk '{ printf "%.4f", $4 / 1e9 }' check.txt)"

# control logic started from preset on the tuned band, trim code from the table
bash "$root/benches/cosim/build.sh" build/rtl/pll_ctrl_cosim.vvp "$msel" "$band" \
  > iverilog.log 2>&1 || fail "the logic build failed; see iverilog.log"
trim=$(sed -n "s/^ *{4'd$band, 2'd$msel}: return 5'd\([0-9]*\);.*/\1/p" "$root/rtl/pll_trim_table.svh")
[ -n "$trim" ] || fail "rtl/pll_trim_table.svh has no code for band $band and N = $n"

# the blocks at this corner that the model's step uses
bash "$root/benches/characterise.sh" --step "$band" "$trim" $(( 4 + msel )) "$SIGNOFF_DIR/params.txt" \
  > "$SIGNOFF_DIR/char.txt" || fail "the characterisation failed"
char_cpu=$(awk '$1 == "char_cpu_s" { print $3 }' char.txt)
[ -n "$char_cpu" ] || fail "the characterisation printed no char_cpu_s"

# The whole loop on transistors would need 80 reference cycles, over 30 minutes a corner, to settle
# from the phase step, because the step's tail lasts as long as the filter zero. So two runs serve:
# the settling run, with the ring and dividers behavioural and fitted to this corner's tuning runs,
# gives the start, lock, drift and the model's agreement, and ten reference cycles of the whole
# transistor loop started in lock give the count, the sign of the correction and the power.

# ref_edges SHIFT_PS STOP_NS: REF from 2 ns, every edge after the release edge SHIFT_PS early.
# The logic releases the dividers on edge 2, and the first CK_i edge comes near edge 3.
release_edge=2
ref_edges() {
  awk -v shift="$1" -v stop="$2" -v k0=$release_edge 'BEGIN {
    for (k = 0; 2 + 4 * k < stop + 4; k++) {
      t = (2 + 4 * k - (k > k0 ? shift / 1000 : 0)) * 1e-9
      printf "+ %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0\n", t, t + 20e-12, t + 2e-9, t + 2.02e-9
    }
  }'
}

# check_release WAVE: the logic released the dividers on REF edge 2
check_release() {
  "$measure" char enable --wave "$1" --vdd "$SIGNOFF_VDD" --ref 'v(ref)' --enable 'v(div_rstn)' > "${1%.txt}_release.txt" \
    || fail "DIV_RSTN never rises in $1"
  [ "$(awk '$1 == "enable_cycle" { printf "%d", $3 }' "${1%.txt}_release.txt")" = $(( release_edge + 1 )) ] \
    || fail "the logic did not release the dividers on REF edge $release_edge in $1"
}

# settling run: 300 ps phase step, ring and dividers behavioural
# The oscillator takes this corner's tuning points around the preset and the band's curve beyond
# them, as f_ring / N against VCTRL.
awk -v band="$band" -v n=$n '
  BEGIN { count = 0; k = 0 }
  FILENAME ~ /preset|check/ { v[count] = $3; f[count] = $4; count++; next }
  $1 == "ring.vctrl_v" { for (i = 3; i <= NF; i++) curve_v[i - 2] = $i; points = NF - 2; next }
  $1 == ("ring.band_hz." band) { for (i = 3; i <= NF; i++) curve_f[i - 2] = $i; next }
  END {
    low = 1e9; high = -1e9
    for (i = 0; i < count; i++) { if (v[i] < low) low = v[i]; if (v[i] > high) high = v[i] }
    for (i = 1; i <= points; i++) if (curve_v[i] < low - 0.005) { x[k] = curve_v[i]; y[k] = curve_f[i]; k++ }
    for (i = 0; i < count; i++) { x[k] = v[i]; y[k] = f[i]; k++ }
    for (i = 1; i <= points; i++) if (curve_v[i] > high + 0.005) { x[k] = curve_v[i]; y[k] = curve_f[i]; k++ }
    if (count < 3 || !(curve_f[1] > 0)) exit 1
    for (i = 0; i < k; i++) for (j = i + 1; j < k; j++) if (x[j] < x[i]) { t = x[i]; x[i] = x[j]; x[j] = t; t = y[i]; y[i] = y[j]; y[j] = t }
    for (i = 1; i < k; i++) if (!(x[i] > x[i - 1] && y[i] > y[i - 1])) exit 2
    for (i = 0; i < k; i++) table = table sprintf(", %.4f, %.6e", x[i], y[i] / n)
    print substr(table, 3)
  }' preset.txt check.txt params.txt > oscillator.txt \
  || fail "no rising tuning table for band $band from preset.txt, check.txt and params.txt"
# The settling run and the model start at the table's lock VCTRL, so both begin at their own lock
# frequency and the step is a phase step alone. The model runs on the same table, since a curve that
# missed by 0.1 % would move the phase by 4 ps a cycle, which the overshoot follows.
awk -v band="$band" -v n=$n 'NR == FNR { count = split($0, word, /, /); next }
  $1 == "ring.vctrl_v" { printf "ring.vctrl_v ="; for (i = 1; i < count; i += 2) printf " %s", word[i]; print ""; next }
  $1 == ("ring.band_hz." band) { printf "%s =", $1; for (i = 2; i <= count; i += 2) printf " %.6e", word[i] * n; print ""; next }
  $1 ~ /^ring\.band_hz\./ { next }
  { print }' oscillator.txt params.txt > model_params.txt
"$measure" char lock --params model_params.txt --band "$band" --freq "$(( n * 250 ))e6" > table_lock.txt \
  || fail "band $band of the oscillator's table does not reach $n x 250 MHz"
vlock=$(awk '{ printf "%.6f", $3 }' table_lock.txt)
echo "settle_vctrl_v = $vlock"
settle_cycles=${LOOP_CYCLES:-80}
[[ $settle_cycles =~ ^[0-9]+$ && $settle_cycles -ge 20 ]] \
  || fail "LOOP_CYCLES must be a whole number of reference cycles, 20 or more, not '$settle_cycles'"
settle_stop=$(( 4 * settle_cycles ))
ref_edges 300 "$settle_stop" > settle_edges.txt
settle_step=${LOOP_SETTLE_STEP:-5p}
[[ $settle_step =~ ^[0-9.]+p$ ]] || fail "LOOP_SETTLE_STEP must be a step in ps such as 5p, not '$settle_step'"
settle_deck() {
  {
    echo ".include $root/benches/cosim/pll_ctrl_cosim.inc"
    echo ".param vpre=$vlock"
    echo "Vrstn RSTN 0 PWL(0 0 1n 0 1.02n {vdd})"
    echo "Vpdn PDN 0 0"
    sed -e "/@REF_EDGES@/{r settle_edges.txt" -e "d}" -e "s/@TABLE@/$(cat oscillator.txt)/" \
      -e "s/@TSTOP@/${settle_stop}n/" -e "s/@STEP@/$1/" "$root/benches/loop_settle.sp"
  } | deck settle "settling run, N = $n, band $band, ring and dividers behavioural, VCTRL preset $vlock V, steps of $1"
}
settle_deck "$settle_step"
start settle
wait
# The deck stops now and then with "Timestep too small" at a clock edge, with no node named, at a
# time that moves with the step. So a stopped run is made once more at 4 ps, and its CPU counts.
if [ "$(cat settle.status)" != 0 ] && grep -qi "timestep too small" settle.log; then
  add_cpu settle.cpu
  mv settle.log settle_stopped.log
  settle_step=4p
  settle_deck "$settle_step"
  start settle
fi
finish settle
echo "settle_step_ps = ${settle_step%p}"
[ -s settle.txt ] || fail "the settling run wrote no waveforms"
check_release settle.txt
"$measure" loop --wave settle.txt --ref 'v(ref)' --cki 'v(cki)' --vint 'v(vint)' --vctrl 'v(vctrl)' \
  --vdd "$SIGNOFF_VDD" --enable 'v(pd_en)' --n $n --c "$c_main" --c1 "$c_shunt" --offsets offsets.txt \
  > settle_figures.txt || fail "the settling run's measurement failed"
for key in start_err_ps lock_err_ps drift_ps lock_point_ps; do echo "$key = $(figure $key settle_figures.txt)"; done
for key in wrong_sign sign_judged cycles; do echo "settle_$key = $(figure $key settle_figures.txt)"; done
lock_point=$(figure lock_point_ps settle_figures.txt)

# the model from the same start: band, preset, first offset, enable timing and the table's trim code
"$measure" char enable --wave settle.txt --vdd "$SIGNOFF_VDD" --ref 'v(ref)' --enable 'v(pd_en)' > enable.txt \
  || fail "cannot find the detector enable in the settling run"
enable_cycle=$(awk '$1 == "enable_cycle" { printf "%d", $3 }' enable.txt)
# The first CK_i edge meets the REF edge after the release, where the model's start puts it too, and
# that cycle is the one before the enable.
first_cycle=$(awk '!/^#/ { print $1; exit }' offsets.txt)
[ "$first_cycle" = $(( release_edge + 1 )) ] && [ "$enable_cycle" = $(( release_edge + 2 )) ] \
  || fail "the first CK_i edge meets REF edge '$first_cycle' and PD_EN rises before edge '$enable_cycle', not $(( release_edge + 1 )) and $(( release_edge + 2 ))"
first_offset=$(awk -v k="$first_cycle" '!/^#/ && $1 == k { print $3 }' offsets.txt)
"$measure" char level --wave settle.txt --vector 'v(vint)' > vint_end.txt \
  || fail "VINT does not settle in the settling run"
awk -v end="$(awk '{ print $3 }' vint_end.txt)" -v pre="$vlock" 'BEGIN { printf "settle_vint_shift_mv = %.3f\n", (end - pre) * 1e3 }'

run_tool model_step "pll_model on the step" "$model" --params model_params.txt --log model_step.log step --nsel "$msel" \
  --band "$band" --vctrl "$vlock" --vint "$vlock" --first-offset-ps "$first_offset" --cycles "$settle_cycles" \
  --offsets model_offsets.txt
sed -e 's/^model_//' -e 's/^/model_/' model_step.txt

# agreement on the step response
"$measure" compare --transistor offsets.txt --model model_offsets.txt --enable-cycle "$enable_cycle" \
  > compare.txt || fail "the comparison with the model failed"
sed 's/_transistor_/_settle_/' compare.txt

# transistor run: ten reference cycles after the detector enable, started at the preset's frequency
# with REF 100 ps early, so that every cycle is judged for sign against the settling run's lock point
whole_cycles=10
whole_stop=$(( 2 + 4 * (release_edge + 2 + whole_cycles) + 2 ))
ref_edges 100 "$whole_stop" > ref_edges.txt
{
  echo ".include $root/analog/pll_core.sp"
  echo ".include $root/benches/cosim/pll_ctrl_cosim.inc"
  echo ".param vpre=$vpre"
  echo "Vrstn RSTN 0 PWL(0 0 1n 0 1.02n {vdd})"
  echo "Vpdn PDN 0 0"
  sed -e "s/^\.tran 1p 320n/.tran 1p ${whole_stop}n/" -e "/@REF_EDGES@/{r ref_edges.txt" -e "d}" "$root/benches/loop_tb.sp"
} | deck loop "whole loop, N = $n, band $band, VCTRL preset $vpre V"
run loop
[ -s loop.txt ] || fail "the loop run wrote no waveforms"
check_release loop.txt
"$measure" loop --wave loop.txt --ref 'v(ref)' --cki 'v(cki)' --out 'v(clkout)' \
  --vint 'v(xpll.vint)' --vctrl 'v(xpll.vctrl)' --supply 'i(vdd)' --vdd "$SIGNOFF_VDD" \
  --enable 'v(pd_en)' --n $n --c "$c_main" --c1 "$c_shunt" --lock-point-ps "$lock_point" \
  --offsets transistor_offsets.txt > loop_figures.txt || fail "the loop measurement failed"
for key in count_err wrong_sign power_mw; do echo "$key = $(figure $key loop_figures.txt)"; done
for key in start_err_ps lock_err_ps sign_judged cycles; do echo "transistor_$key = $(figure $key loop_figures.txt)"; done
[ "$(figure sign_judged loop_figures.txt)" -ge $(( whole_cycles - 2 )) ] \
  || fail "only $(figure sign_judged loop_figures.txt) transistor cycles lie over 10 ps from the lock point, too few to show the sign"

awk -v total="$cpu_total" -v char="$char_cpu" 'BEGIN { printf "cpu_s = %.1f\n", total + char }'
