#!/usr/bin/env bash
# Block characterisation at the run's corner and temperature, written as the loop model's parameters
set -euo pipefail

bench=characterise
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

# The whole-loop bench's step needs only the preset band and its neighbours, the pump at the trim
# code in use and at code 16, and the dividers at its M, so --step leaves out everything else.
usage="usage: characterise.sh [--no-exit] [--step BAND TRIM M] OUT_PARAMS"
step_band=""
exit_decks=1
if [ "${1:-}" = --no-exit ]; then
  exit_decks=0
  shift
fi
if [ "${1:-}" = --step ]; then
  [ $# -eq 5 ] || fail "$usage"
  step_band=$2
  step_trim=$3
  step_m=$4
  shift 4
  [[ $step_band =~ ^[0-9]+$ && $step_band -le 15 ]] || fail "BAND must be 0 to 15, not '$step_band'"
  [[ $step_trim =~ ^[0-9]+$ && $step_trim -le 31 ]] || fail "TRIM must be 0 to 31, not '$step_trim'"
  [[ $step_m =~ ^[4-7]$ ]] || fail "M must be 4 to 7, not '$step_m'"
fi
[ $# -eq 1 ] || fail "$usage"
require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_RFACTOR \
  SIGNOFF_CFACTOR
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
measure=${PLL_MEASURE:-$root/build/cmake/tools/measure/pll_measure}
[ -x "$measure" ] || fail "$measure is missing; run make first"
out=$(realpath -m "$1")
slots=${CHAR_JOBS:-3}
fref=250e6
work="$SIGNOFF_DIR/char"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# filter values as the netlist has them, with the run's spread
filter=$(filter_values)
read -r r_ohm c_f c1_f <<< "$filter"

vdd=$SIGNOFF_VDD
vmid=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')

# ring: a staircase from the top of the window down, five points 62.5 mV apart. Each window holds
# three periods of its point with a tenth to spare. The first band of each deck gets a window
# sized at ss and 0 C, and the deck sizes every later window from the band before.
vctrls=$(awk -v m="$vmid" 'BEGIN { for (k = 2; k >= -2; k--) printf "%.4f ", m + k * 0.0625 }')
ring_deck() {
  read -r v0 v1 v2 v3 v4 <<< "$vctrls"
  sed -e "s/@BANDS@/$2/" -e "s/@FIRST_WINDOW@/$3/" -e "s/@FIRST_STEP@/$4/" -e "s/@PERIODS@/3.3/g" \
    -e "s/@V0@/$v0/" -e "s/@V1@/$v1/" -e "s/@V2@/$v2/" -e "s/@V3@/$v3/" -e "s/@V4@/$v4/" \
    -e "s/@SETTLE0@/1.0e-9/" -e "s/@SETTLE1@/0.5e-9/" -e "s/@SETTLE2@/0.7e-9/" -e "s/@SETTLE3@/1.2e-9/" \
    -e "s/@SETTLE4@/2.2e-9/" "$root/benches/decks/char_ring.sp" | deck "$1" "ring gain"
}
if [ -z "$step_band" ]; then
  ring_decks="ring_a ring_b ring_c"
  ring_deck ring_a "15 14 13 12 11" 0.7e-9 1.2e-12
  ring_deck ring_b "10 9 8 7 6" 1.3e-9 2.0e-12
  ring_deck ring_c "5 4 3 2 1 0" 2.0e-9 3.0e-12
  bands=$(seq 0 15)
else
  # Band 15 sets the dividers' run. The window of the first neighbour is sized for the slowest
  # band of its group, as it may be any band of it.
  ring_decks=ring_a
  ring_deck ring_a 15 0.7e-9 1.2e-12
  near=$(for band in $(( step_band + 1 )) "$step_band" $(( step_band - 1 )); do
    [ "$band" -ge 0 ] && [ "$band" -le 14 ] && echo "$band"; done | tr '\n' ' ')
  if [ -n "$near" ]; then
    ring_decks="ring_a ring_b"
    first=${near%% *}
    if [ "$first" -ge 11 ]; then ring_deck ring_b "$near" 1.0e-9 1.2e-12
    elif [ "$first" -ge 6 ]; then ring_deck ring_b "$near" 1.8e-9 2.0e-12
    else ring_deck ring_b "$near" 2.8e-9 3.0e-12
    fi
  fi
  bands=$(echo 15 $near | tr ' ' '\n' | sort -n)
fi

# pump: REF 0.5 ns ahead of CK_i at every code, then four cycles either side of lock at code 16
ref_pwl() {
  awk -v edges="$*" 'BEGIN {
    n = split(edges, e, " ")
    printf "0 0"
    for (k = 1; k <= n; k++) printf " %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", e[k], e[k] + 20e-12, e[k] + 2e-9, e[k] + 2.02e-9
  }'
}
codes="0 8 16 24 31"
[ -z "$step_band" ] || codes=$(printf '%s\n' "$step_trim" 16 | sort -n -u | tr '\n' ' ')
pump_deck() {
  local name=$1 code=$2 edges=$3 stop=$4 step=$5 vctrl=$6 nodeset=$7
  sed -e "s|@NODESET@|$nodeset|" -e "s/@REF@/$(ref_pwl "$edges")/" -e "s|@VMID@|$vctrl|" -e "s/@TSTOP@/$stop/" \
    -e "s/@TMAX@/$step/" -e "s/@OUT@/$name.txt/" \
    -e "s/@T0@/$(( code & 1 ))/" -e "s/@T1@/$(( (code >> 1) & 1 ))/" -e "s/@T2@/$(( (code >> 2) & 1 ))/" \
    -e "s/@T3@/$(( (code >> 3) & 1 ))/" -e "s/@T4@/$(( (code >> 4) & 1 ))/" \
    "$root/benches/decks/char_pump.sp" | deck "$name" "detector and pump, code $code"
}

# The pump decks take VMID and their starting point from one operating point at code 16, so each
# deck finds its own operating point once, at code 16 without gmin stepping. VMID comes out the
# same at every code to 0.1 uV.
pump_deck pump_op 16 "" 1p 1p "{vdd/2}" ""
sed -i -e 's/^tran .*/op\necho pump_vmid $\&v(vmid)\nset filetype=ascii\nwrite pump_op.raw all/' -e '/^wrdata/d' pump_op.sp
start pump_op

# FD pulse on the known beat, bias start, VMID into the filter, hold leakage
deck fd_beat "fd beat" < "$root/benches/decks/fd_beat.sp"
for name in bias_start vmid; do
  cat "$root/benches/decks/char_bias_blocks.sp" "$root/benches/decks/char_$name.sp" | deck "$name" "bias and filter"
done

# The hold points are the ends of the ring's window and the bias's own VMID, which the deck finds.
hold_low=$(awk '{ print $NF }' <<< "$vctrls")
hold_high=$(awk '{ print $1 }' <<< "$vctrls")
sed -e "s/@LOW@/$hold_low/g" -e "s/@HIGH@/$hold_high/g" "$root/benches/decks/char_hold.sp" \
  | cat "$root/benches/decks/char_bias_blocks.sp" - | deck hold "bias and filter, held"

finish pump_op
vmid_pump=$(awk '$1 == "pump_vmid" && $2 ~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { print $2 }' pump_op.log)
[ -n "$vmid_pump" ] || fail "the pump's operating point printed no VMID; see $work/pump_op.log"
nodesets pump_op.raw > pump_op_nodeset.sp
for code in $codes; do
  if [ "$code" = 16 ]; then
    pump_deck "pump_$code" "$code" "1.0e-9 5.46e-9 9.485e-9 13.515e-9 17.54e-9" 20.1n 1.5p "$vmid_pump" \
      ".include pump_op_nodeset.sp"
  else
    pump_deck "pump_$code" "$code" "1.0e-9" 2.7n 5p "$vmid_pump" ".include pump_op_nodeset.sp"
  fi
done

# first batch, longest runs first
first_batch="$ring_decks pump_16 fd_beat"
for code in $codes; do [ "$code" = 16 ] || first_batch="$first_batch pump_$code"; done
if [ -z "$step_band" ]; then first_batch="$first_batch bias_start vmid hold"; else first_batch="$first_batch hold"; fi
for name in $first_batch; do start "$name"; done
finish $first_batch

# ring curves
: > ring_points.txt
for band in $bands; do
  awk -v b="$band" '$1 == "window" && $2 == b { print $3, $4, $5 }' $(printf '%s.log ' $ring_decks) > "ring_$band.windows"
  "$measure" char ring --wave "ring_$band" --clock 'v(cko)' --vdd "$vdd" --band "$band" --windows "ring_$band.windows" \
    >> ring_points.txt 2> ring_$band.err || { cat ring_$band.err >&2; fail "no frequency for band $band"; }
done
points=$(( 5 * $(wc -w <<< "$bands") ))
[ "$(wc -l < ring_points.txt)" -eq "$points" ] || fail "the ring runs gave $(wc -l < ring_points.txt) of $points points"
sort -k1,1n -k2,2g ring_points.txt > ring_curves.txt
awk '$1 == band && $3 <= last { exit 1 } { band = $1; last = $3 }' ring_curves.txt \
  || fail "a band's frequency does not rise with VCTRL; see $work/ring_curves.txt"
top=$(awk '$1 == 15 { f = $3 } END { print f }' ring_curves.txt)
top_vctrl=$(awk '{ print $1 }' <<< "$vctrls")

# The exit of each M runs in the band nearest 4M x 250 MHz at VDD/2, found by runs of the exit's
# free-running ring. The whole-loop bench's step takes its own band and M.
source "$root/benches/standby_exit.sh"
ms="4 5 6 7"
[ -z "$step_band" ] || ms=$step_m
exit_ms=$ms
[ $exit_decks = 1 ] || exit_ms=""
declare -A exit_band exit_estimate
if [ -z "$step_band" ]; then
  for m in $exit_ms; do
    exit_band_of "$m"
    exit_band[$m]=$band
    exit_estimate[$m]=$frequency
  done
fi

# dividers at the top of band 15: the release, the first CK_i edge a CK_i period later, then two
# whole cycles and a margin
for m in $ms; do
  stop=$(awk -v f="$top" -v m="$m" 'BEGIN { printf "%.1fn", (1.0e-9 + 3.2 * 4 * m / f) * 1e9 }')
  step=$(awk -v f="$top" 'BEGIN { printf "%.3fp", 1e12 / (50 * f) }')
  sed -e "s/@S0@/$(( m & 1 ))/" -e "s/@S1@/$(( (m - 4) >> 1 ))/" -e "s/@VCTRL@/$top_vctrl/" -e "s/@TSTOP@/$stop/" \
    -e "s/@STEP@/$step/g" \
    -e "s/@OUT@/divider_$m.txt/" "$root/benches/decks/char_divider.sp" | deck "divider_$m" "divider chain, M = $m"
done

# standby exit: the free-running rings that no probe has run go beside the dividers
if [ -n "$step_band" ]; then
  exit_band[$step_m]=$step_band
  exit_estimate[$step_m]=$(awk -v b="$step_band" -v v="$vmid" '$1 == b && $2 == v { print $3 }' ring_curves.txt)
  [ -n "${exit_estimate[$step_m]}" ] || fail "ring_curves.txt has no point of band $step_band at VMID for the exit"
fi
exit_rings=""
for m in $exit_ms; do
  exit_ring_deck "$m" "${exit_band[$m]}" "${exit_estimate[$m]}"
  [ "$(exit_setting ring "$m")" != "exit_m${m}_ring" ] || exit_rings="$exit_rings exit_m${m}_ring"
done
exits=""
[ -z "$exit_ms" ] || exits=$(printf 'exit_m%s ' $exit_ms)

for m in $ms; do start "divider_$m"; done
for name in $exit_rings; do start "$name"; done
finish $(printf 'divider_%s ' $ms) $exit_rings
for m in $exit_ms; do exit_deck "$m"; done
for name in $exits; do start "$name"; done
[ -z "$exits" ] || finish $exits
for m in $exit_ms; do exit_measure "$m"; done

div_delay=""
div_iq=""
for m in $ms; do
  "$measure" char divider --wave "divider_$m.txt" --vdd "$vdd" --m "$m" --fref "$fref" --after 0.5e-9 \
    --ring 'v(cko)' --ck2 'v(ck2)' --ckm 'v(ckm)' --cki 'v(cki)' --ckq 'v(ckq)' > "divider_$m.fig" 2> "divider_$m.err" \
    || { cat "divider_$m.err" >&2; fail "the divider chain fails at M = $m"; }
  div_delay="$div_delay $(figure delay_s "divider_$m.fig")"
  div_iq="$div_iq $(figure iq_s "divider_$m.fig")"
done

# pump currents, gain and lock point
iup=""
idn=""
for code in $codes; do
  gain=""
  [ "$code" = 16 ] && gain=--gain
  "$measure" char pump --wave "pump_$code.txt" --vdd "$vdd" --ref 'v(ref)' --cki 'v(cki)' --ckq 'v(ckq)' \
    --current 'i(vvctrl)' $gain > "pump_$code.fig" 2> "pump_$code.err" \
    || { cat "pump_$code.err" >&2; fail "the detector and pump fail at code $code"; }
  iup="$iup $(figure iup_a "pump_$code.fig")"
  idn="$idn $(figure idn_a "pump_$code.fig")"
done
icp_r=$(awk -v up="$(figure iup_a pump_16.fig)" -v dn="$(figure idn_a pump_16.fig)" -v r="$r_ohm" \
  'BEGIN { printf "%.6e", 0.5 * (up + dn) * r }')

# FD charge of the slip (the beat is a fast ring, so the pulse must be DN) and the samplers
read -r fd_from fd_to < <(awk '$1 == "fd_window" { print $2, $3 }' fd_beat.log)
[ -n "${fd_to:-}" ] || fail "the fd run printed no window; see $work/fd_beat.log"
"$measure" fd --wave fd_beat.txt --current 'i(vvint)' --from "$fd_from" --to "$fd_to" --sign -1 > fd.fig 2> fd.err \
  || { cat fd.fig fd.err >&2; fail "the FD comparator did not fire exactly one DN pulse in the beat"; }
fd_charge=$(awk -v q="$(figure fd_charge_pc fd.fig)" 'BEGIN { printf "%.6e", -q * 1e-12 }')
"$measure" char sampler --wave fd_beat.txt --vdd "$vdd" --ref 'v(ref)' --si 'v(si)' --sq 'v(sq)' --fref "$fref" \
  > sampler.fig 2> sampler.err || { cat sampler.err >&2; fail "the samplers do not follow REF"; }

# bias: it must start from PDN and from the supply ramp, to the same current
bias_settling() {
  "$measure" char settle --wave bias_pdn.txt --vector 'i(vib_cp)' --from 1e-9 --tolerance 0.05 --minimum 1e-6 \
    > bias_pdn.fig 2> bias_pdn.err || { cat bias_pdn.err >&2; fail "the bias does not start when PDN is released"; }
  "$measure" char settle --wave bias_ramp.txt --vector 'i(vib_cp)' --from 0 --tolerance 0.05 --minimum 1e-6 \
    --reference "$(figure final bias_pdn.fig)" > bias_ramp.fig 2> bias_ramp.err \
    || { cat bias_ramp.err >&2; fail "the bias does not start from the supply ramp"; }

  # VMID into the filter from 0 V, which must settle within the run
  "$measure" char settle --wave vmid.txt --vector 'v(vint)' --from 1e-9 --tolerance 0.01 > vmid.fig 2> vmid.err \
    || { cat vmid.err >&2; fail "VINT does not settle to VMID through the preset switch"; }
  "$measure" char sample --wave vmid.txt --vector 'v(vint)' --from 1e-9 --step 5e-9 --count 161 > vmid_curve.txt \
    2> vmid_curve.err || { cat vmid_curve.err >&2; fail "cannot sample the VMID settling"; }
}
[ -n "$step_band" ] || bias_settling

# hold leakage at the window's ends and at VMID: held voltage, current into VINT and into VCTRL, VMID
awk '$1 == "hold" { print $2, $3, $4, $5 }' hold.log > hold.txt
awk -v low="$hold_low" -v high="$hold_high" '
  function number(text) { return text ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
  function near(a, b, tolerance) { return a - b <= tolerance && b - a <= tolerance }
  !number($1) || !number($2) || !number($3) || !number($4) { bad = 1 }
  { held[NR] = $1; vmid[NR] = $4 }
  END {
    if (bad || NR != 3 || !near(held[1], low, 1e-6) || !near(held[3], high, 1e-6) || held[2] <= held[1] || held[3] <= held[2])
      exit 1
    for (k = 1; k <= 3; k++) if (!near(vmid[k], held[2], 1e-3)) exit 1
  }' hold.txt || fail "the hold run gave no three points from $hold_low to $hold_high with VMID steady; see $work/hold.log"

# the window must be that of ring.vctrl_v
read -r ring_low ring_high < <(awk -v b="${bands%%[[:space:]]*}" '$1 == b { if (n++ == 0) low = $2; high = $2 }
  END { print low, high }' ring_curves.txt)
awk -v a="$ring_low" -v b="$ring_high" -v low="$hold_low" -v high="$hold_high" \
  'BEGIN { exit !(a - low < 1e-6 && low - a < 1e-6 && b - high < 1e-6 && high - b < 1e-6) }' \
  || fail "the hold points $hold_low and $hold_high are not the ends of the ring's window, $ring_low to $ring_high"

awk 'NR == 2 { print "value =", $4 }' hold.txt > vmid_level.fig
hold_column() { awk -v column="$1" '{ printf "%s%.6e", (NR > 1 ? " " : ""), $column }' hold.txt; }
awk '{ for (k = 2; k <= 3; k++) { size = $k < 0 ? -$k : $k; if (size > most[k]) most[k] = size } }
  END { printf "char_leak_vint_max_na = %.3f\nchar_leak_vctrl_max_na = %.3f\n", most[2] * 1e9, most[3] * 1e9 }' hold.txt

# parameter file
list() { awk -v column="$2" '{ printf "%s%s", (NR > 1 ? " " : ""), $column }' "$1"; }
{
  echo "# loop model parameters, characterised at $SIGNOFF_CORNER, $SIGNOFF_TEMP C (schematic)"
  echo "corner = $SIGNOFF_CORNER"
  echo "temp_c = $SIGNOFF_TEMP"
  echo "vdd_v = $vdd"
  echo "fref_hz = $fref"
  echo "filter.r_ohm = $r_ohm"
  echo "filter.c_f = $c_f"
  echo "filter.c1_f = $c1_f"
  echo "filter.leak_v = $(list hold.txt 1)"
  echo "filter.leak_vint_a = $(hold_column 2)"
  echo "filter.leak_vctrl_a = $(hold_column 3)"
  echo "ring.vctrl_v = $(awk -v b="${bands%%[[:space:]]*}" '$1 == b' ring_curves.txt | list /dev/stdin 2)"
  for band in $bands; do
    echo "ring.band_hz.$band = $(awk -v b="$band" '$1 == b' ring_curves.txt | list /dev/stdin 3)"
  done
  echo "pump.codes = $codes"
  echo "pump.iup_a =$iup"
  echo "pump.idn_a =$idn"
  echo "pump.gain_a = $(figure gain_a pump_16.fig)"
  echo "pump.lock_s = $(figure lock_s pump_16.fig)"
  echo "pump.delay_s = $(figure delay_s pump_16.fig)"
  echo "fd.charge_c = $fd_charge"
  [ -z "$step_band" ] || echo "div.m = $step_m"
  echo "div.delay_s =$div_delay"
  echo "div.iq_s =$div_iq"
  echo "sampler.delay_s = $(figure delay_s sampler.fig)"
  if [ -z "$step_band" ]; then
    echo "bias.vmid_v = $(figure value vmid_level.fig)"
    echo "bias.vmid_t_s = $(list vmid_curve.txt 1)"
    echo "bias.vmid_v_s = $(list vmid_curve.txt 2)"
    echo "bias.start_s = $(figure settle_s bias_pdn.fig)"
  fi
  echo "bias.icp_r_v = $icp_r"
} > "$out"

# standby exit at each M of div.delay_s, after the last line above
exit_edge=""
exit_charge=""
exit_lead=""
for m in $exit_ms; do
  edge=$(figure edge_s "exit_m$m.fig")
  exit_edge="$exit_edge $edge"
  exit_charge="$exit_charge $(figure charge_c "exit_m$m.fig")"
  exit_lead="$exit_lead $(figure lead_s "exit_m$m.fig")"
  exit_band=$(exit_setting band "$m")
  exit_hz=exit_ring_hz_m$m
  awk -v n="$(( 4 * m ))" -v b="$exit_band" -v f="${!exit_hz}" -v edge="$edge" -v up="$(figure up_s "exit_m$m.fig")" \
    -v halves="$(figure both_halves "exit_m$m.fig")" -v q="$(figure charge_c "exit_m$m.fig")" -v lead="$(figure lead_s "exit_m$m.fig")" 'BEGIN {
    printf "exit_band_%d = %d\nexit_ring_%d_ghz = %.4f\nexit_offset_%d_ps = %.2f\nexit_up_%d_ns = %.4f\n", n, b, n, f / 1e9, n, edge * 1e12, n, up * 1e9
    printf "exit_both_halves_%d = %d\nexit_charge_%d_fc = %.3f\nexit_lead_%d_ps = %.2f\n", n, halves, n, q * 1e15, n, lead * 1e12
  }'
done
[ -z "$exit_ms" ] || printf 'exit.edge_s =%s\nexit.charge_c =%s\nexit.lead_s =%s\n' "$exit_edge" "$exit_charge" "$exit_lead" >> "$out"

# VMID against VDD/2 with the filter held, signed
vmid_level=$(figure value vmid_level.fig)
awk -v up="$(figure iup_a pump_16.fig)" -v lock="$(figure lock_s pump_16.fig)" -v q="$fd_charge" -v icp_r="$icp_r" \
  -v start="$([ -n "$step_band" ] || figure settle_s bias_pdn.fig)" -v vmid="$vmid_level" -v vdd="$vdd" \
  -v cpu="$cpu_total" 'BEGIN {
  printf "char_icp_ua = %.3f\nchar_lock_ps = %.3f\nchar_fd_charge_fc = %.2f\nchar_icp_r_mv = %.2f\n", up * 1e6, lock * 1e12, q * 1e15, icp_r * 1e3
  if (start != "") printf "char_bias_start_ns = %.3f\n", start * 1e9
  printf "vmid_offset_mv = %.3f\n", (vmid - vdd / 2) * 1e3
  printf "char_cpu_s = %.1f\n", cpu
}'
