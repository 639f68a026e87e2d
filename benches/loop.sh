#!/usr/bin/env bash
# Whole-loop bench: the transistor PLL at N = 28 with pll_ctrl in co-simulation
set -euo pipefail

fail() { echo "loop: $*" >&2; exit 1; }

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CFACTOR SIGNOFF_CORNER; do
  [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
done
root=$(pwd)
measure="$root/build/cmake/tools/measure/pll_measure"
[ -x "$measure" ] || fail "$measure is missing; run make first"
command -v iverilog > /dev/null || fail "iverilog is not installed"
cd "$SIGNOFF_DIR"

n=28
msel=3
icp=16
tstop=${LOOP_TSTOP:-320n}
# filter capacitors as the netlist has them, for the pump charge of each cycle
filter_params=$(sed -n 's/^\.subckt pll_filter .*params: *//p' "$root/analog/pll_filter.sp")
read -r c_main c_shunt < <(awk -v f="$SIGNOFF_CFACTOR" -v p="$filter_params" 'BEGIN {
  n = split(p, pair, " ")
  for (i = 1; i <= n; i++) {
    split(pair[i], kv, "=")
    if (kv[2] ~ /p$/) value[kv[1]] = substr(kv[2], 1, length(kv[2]) - 1) * 1e-12 * f
  }
  if (("c" in value) && ("c1" in value)) print value["c"], value["c1"]
}')
[ -n "${c_shunt:-}" ] || fail "cannot read c and c1 from the parameters of pll_filter"

# ngspice in batch mode; its CPU seconds are added to cpu_total
cpu_total=0
run_ngspice() {
  local deck=$1 log=$2 status=0 TIMEFORMAT='%U %S'
  { time ngspice -b "$deck" > "$log" 2>&1 ; } 2> "$deck.cpu" || status=$?
  if [ $status -ne 0 ] || grep -qiE "aborted|timestep too small|unable to open|simulation interrupted|^error" "$log"; then
    tail -n 20 "$log" >&2
    fail "ngspice failed on $deck (exit $status); see $SIGNOFF_DIR/$log"
  fi
  cpu_total=$(awk -v total="$cpu_total" '{ print total + $1 + $2 }' "$deck.cpu")
}

# ring tuning: the band nearest 7 GHz at VMID, then VCTRL for 7 GHz in that band
tuning() {
  local name=$1 bands=$2 vctrls=$3 td=$4 tstop=$5
  {
    echo "* ring tuning at $SIGNOFF_CORNER: bands $bands, VCTRL $vctrls"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "s/@BANDS@/$bands/" -e "s/@VCTRLS@/$vctrls/" -e "s/@TD@/$td/" -e "s/@TSTOP@/$tstop/" \
      "$root/benches/ring_tuning.sp"
    echo ".end"
  } > "$name.sp"
  run_ngspice "$name.sp" "$name.log"
  grep '^tuning ' "$name.log" > "$name.txt" || true
  local expected=$(( $(wc -w <<< "$bands") * $(wc -w <<< "$vctrls") ))
  [ "$(wc -l < "$name.txt")" -eq "$expected" ] || fail "$name gave $(wc -l < "$name.txt") of $expected points; see $name.log"
  awk '$4 !~ /^[0-9.]+[eE][+-]?[0-9]+$/ || $4 <= 0 { exit 1 }' "$name.txt" || fail "$name has a point with no frequency; see $name.log"
}

vmid=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", vdd / 2 }')
# binary search on the band at VMID, as frequency rises with the code
frequency_of_band() {
  [ -s "band$1.txt" ] || tuning "band$1" "$1" "$vmid" 1n 4.5n
  frequency=$(awk '{ print $4 }' "band$1.txt")
}
low=0
high=15
while [ $low -lt $high ]; do
  middle=$(( (low + high + 1) / 2 ))
  frequency_of_band $middle
  if awk -v f="$frequency" 'BEGIN { exit !(f <= 7e9) }'; then low=$middle; else high=$(( middle - 1 )); fi
done
band=$low
if [ $band -lt 15 ]; then
  frequency_of_band $band
  below=$frequency
  frequency_of_band $(( band + 1 ))
  band=$(awk -v below="$below" -v above="$frequency" -v b=$band 'BEGIN { print (7e9 - below <= above - 7e9) ? b : b + 1 }')
fi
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

# control logic with the preset codes
mkdir -p build/rtl
iverilog -g2012 -s pll_ctrl_cosim \
  -Ppll_ctrl_cosim.BAND_PRESET="4'd$band" -Ppll_ctrl_cosim.ICP_PRESET="5'd$icp" \
  -Ppll_ctrl_cosim.MSEL_PRESET="2'd$msel" -o build/rtl/pll_ctrl_cosim.vvp \
  "$root"/rtl/pll_count.sv "$root"/rtl/pll_lockdet.sv "$root"/rtl/pll_ctrl.sv \
  "$root"/benches/cosim/pll_ctrl_cosim.sv 2> iverilog.log || fail "iverilog failed; see iverilog.log"

# whole loop
{
  echo "* whole loop at $SIGNOFF_CORNER, N = $n, band $band, VCTRL preset $vpre V"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/pll_core.sp"
  echo ".include $root/benches/cosim/pll_ctrl_cosim.inc"
  echo ".param vpre=$vpre tref0=2n"
  echo "Vrstn RSTN 0 PWL(0 0 1n 0 1.02n {vdd})"
  echo "Vpdn PDN 0 0"
  sed "s/^\.tran 1p 320n/.tran 1p $tstop/" "$root/benches/loop_tb.sp"
  echo ".end"
} > loop.sp
run_ngspice loop.sp loop.log
[ -s loop.txt ] || fail "the loop run wrote no waveforms"

"$measure" loop --wave loop.txt --ref 'v(ref)' --cki 'v(cki)' --out 'v(clkout)' \
  --vint 'v(xpll.vint)' --vctrl 'v(xpll.vctrl)' --supply 'i(vdd)' --vdd "$SIGNOFF_VDD" \
  --enable 'v(pd_en)' --n $n --c "$c_main" --c1 "$c_shunt" --offsets offsets.txt

echo "cpu_s = $cpu_total"
