#!/usr/bin/env bash
# Threshold mismatch of the bias, detector and pump and FD pump: one loop model parameter file a seed
set -euo pipefail

bench=characterise_seeds
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

[ $# -eq 2 ] || fail "usage: characterise_seeds.sh NOMINAL_PARAMS OUT_FOLDER"
require SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VTSIGMA
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
measure=${PLL_MEASURE:-$root/build/cmake/tools/measure/pll_measure}
[ -x "$measure" ] || fail "$measure is missing; run make first"
nominal=$(realpath -m "$1")
out=$(realpath -m "$2")
[ -f "$nominal" ] || fail "no nominal parameter file $nominal"
first_seed=1
last_seed=20
seeds=$(seq $first_seed $last_seed)
codes="0 8 16 24 31"
# The trim table's codes run from 12 to 19, so the model reads a seed's currents only between
# codes 8 and 24. The seeds run those three, and codes 0 and 31 take the ratio to seed 0 of
# their neighbour.
seed_codes="8 16 24"
vdd=$SIGNOFF_VDD
work="$SIGNOFF_DIR/seeds"
rm -rf "$work"
mkdir -p "$work" "$out"
cd "$work"

# nominal parameter by name, as one line of words
param() { words "$1" "$nominal"; }
[ "$(param pump.codes)" = "$codes" ] || fail "$nominal has pump codes '$(param pump.codes)', not '$codes'"

# Seed 0 is the netlist without mismatch. The short decks differ from the characterisation's
# (ideal clock edges, a shorter FD pulse), so each seed's figure goes into its parameter file as
# its ratio, or for VMID its difference, to seed 0 in the same decks.
: > figures.txt
for seed in 0 $seeds; do
  netlist="$work/seed_$seed.spice"
  if [ "$seed" = 0 ]; then
    cp "$SIGNOFF_NETLIST" "$netlist"
  else
    "$measure" mismatch --netlist "$SIGNOFF_NETLIST" --cells 'pll_bias pll_qpdcp pll_fdcp' --seed "$seed" \
      --vtsigma "$SIGNOFF_VTSIGMA" --out "$netlist" > "mismatch_$seed.fig" 2> "mismatch_$seed.err" \
      || { cat "mismatch_$seed.err" >&2; fail "cannot draw the mismatch of seed $seed"; }
  fi

  # Seed 0 saves every run, whose first point is the operating point that the same run of
  # every later seed takes as nodesets
  if [ "$seed" = 0 ]; then
    nodeset=""
    option="option noopiter"
    save='set filetype=ascii\nwrite @OUT@_op.raw all'
  else
    nodeset='.include @OUT@_nodeset.sp'
    option=""
    save=""
  fi

  # FD pulse and VMID, then the pump at VCTRL = VMID
  sed -e "s|@NODESET@|${nodeset//@OUT@/fd_0}|" -e "s|@OPTION@|$option|" -e "s|@SAVE@|${save//@OUT@/fd_0}|" -e "s/@OUT@/fd_$seed/" \
    "$root/benches/decks/seeds_fd.sp" | deck "fd_$seed" "FD pulse and VMID, seed $seed" "$netlist"
  run "fd_$seed"
  "$measure" fd --wave "fd_$seed.txt" --current 'i(vvint)' --from 0.8e-9 --to 2.8e-9 --sign -1 > "fd_$seed.fig" \
    2> "fd_$seed.err" || { cat "fd_$seed.fig" "fd_$seed.err" >&2; fail "no single FD DN pulse at seed $seed"; }
  vmid=$(awk 'NR == 2 { print $4 }' "fd_$seed.txt")
  awk -v v="$vmid" -v vdd="$vdd" 'BEGIN { exit !(v > 0.25 * vdd && v < 0.75 * vdd) }' \
    || fail "VMID is '$vmid' at seed $seed; see $work/fd_$seed.txt"

  for code in $seed_codes; do
    name="pump_${seed}_$code"
    sed -e "s|@NODESET@|${nodeset//@OUT@/pump_0_$code}|" -e "s|@OPTION@|$option|" -e "s|@SAVE@|${save//@OUT@/$name}|" \
      -e "s/@OUT@/$name/" \
      -e "s/@T0@/$(( code & 1 ))/" -e "s/@T1@/$(( code >> 1 & 1 ))/" -e "s/@T2@/$(( code >> 2 & 1 ))/" \
      -e "s/@T3@/$(( code >> 3 & 1 ))/" -e "s/@T4@/$(( code >> 4 & 1 ))/" -e "s/@VMID@/$vmid/" \
      "$root/benches/decks/seeds_pump.sp" | deck "$name" "detector and pump at code $code, seed $seed" "$netlist"
    run "$name"
  done
  if [ "$seed" = 0 ]; then
    for name in fd_0 $(for code in $seed_codes; do echo "pump_0_$code"; done); do
      nodesets "${name}_op.raw" > "${name}_nodeset.sp"
    done
  fi
  line="$seed $vmid $(figure fd_charge_pc "fd_$seed.fig")"
  for code in $seed_codes; do
    "$measure" char pump --wave "pump_${seed}_$code.txt" --vdd "$vdd" --ref 'v(ref)' --cki 'v(cki)' --ckq 'v(ckq)' \
      --current 'i(vvctrl)' > "pump_${seed}_$code.fig" 2> "pump_${seed}_$code.err" \
      || { cat "pump_${seed}_$code.err" >&2; fail "the detector and pump fail at code $code, seed $seed"; }
    line="$line $(figure iup_a "pump_${seed}_$code.fig") $(figure idn_a "pump_${seed}_$code.fig")"
  done
  echo "$line" >> figures.txt
  [ "$seed" = 0 ] || rm -f "$netlist"
done

# parameter files
# The lock point and gain keep the nominal detector timing: the gain follows Iup at code 16 and
# the lock point moves by iq (Idn/Iup at seed 0 less the seed's), which is how the loop model
# ties them to the currents. Each seed's VMID settling is the nominal curve scaled to its own
# VMID, since measuring it would take about 12 s of CPU a seed.
for seed in $seeds; do
  awk -v seed="$seed" -v fref="$(param fref_hz)" -v r="$(param filter.r_ohm)" \
    -v iup="$(param pump.iup_a)" -v idn="$(param pump.idn_a)" -v gain="$(param pump.gain_a)" \
    -v lock="$(param pump.lock_s)" -v charge="$(param fd.charge_c)" -v vmid="$(param bias.vmid_v)" \
    -v curve="$(param bias.vmid_v_s)" -v figures="$work/figures.txt" '
    BEGIN {
      while ((getline line < figures) > 0) {
        n = split(line, f, " ")
        if (n != 9) { print "garbled figures line: " line > "/dev/stderr"; exit 1 }
        s = f[1]
        v[s] = f[2]; q[s] = f[3]
        for (k = 0; k < 5; k++) {
          j = k == 0 ? 0 : (k == 4 ? 2 : k - 1)
          up[s, k] = f[4 + 2 * j]; dn[s, k] = f[5 + 2 * j]
        }
      }
      if (!((0 in v) && (seed in v))) { print "no figures of seed 0 or " seed > "/dev/stderr"; exit 1 }
      split(iup, nup, " "); split(idn, ndn, " "); m = split(curve, points, " ")
      iq = 0.25 / fref
      for (k = 0; k < 5; k++) {
        sup[k] = nup[k + 1] * up[seed, k] / up[0, k]
        sdn[k] = ndn[k + 1] * dn[seed, k] / dn[0, k]
      }
      svmid = vmid + v[seed] - v[0]
      printf "pump.iup_a ="; for (k = 0; k < 5; k++) printf " %.6e", sup[k]; printf "\n"
      printf "pump.idn_a ="; for (k = 0; k < 5; k++) printf " %.6e", sdn[k]; printf "\n"
      printf "pump.gain_a = %.6e\n", gain * up[seed, 2] / up[0, 2]
      printf "pump.lock_s = %.6e\n", lock + iq * (dn[0, 2] / up[0, 2] - dn[seed, 2] / up[seed, 2])
      printf "fd.charge_c = %.6e\n", charge * q[seed] / q[0]
      printf "bias.vmid_v = %.6e\n", svmid
      printf "bias.vmid_v_s ="; for (k = 1; k <= m; k++) printf " %.6e", points[k] * svmid / vmid; printf "\n"
      printf "bias.icp_r_v = %.6e\n", 0.5 * (sup[2] + sdn[2]) * r
    }' > "seed_$seed.put" || fail "cannot write the parameters of seed $seed"
  awk -v seed="$seed" -v put="seed_$seed.put" '
    BEGIN { while ((getline line < put) > 0) { split(line, f, " "); value[f[1]] = line } }
    NR == 1 { print; print "# with the threshold mismatch of seed " seed " (characterise_seeds.sh)"; next }
    ($1 in value) { print value[$1]; used[$1] = 1; next }
    { print }
    END { for (key in value) if (!(key in used)) { print "no " key " to replace" > "/dev/stderr"; exit 1 } }
  ' "$nominal" > "$out/seed_$seed.params" || fail "cannot write $out/seed_$seed.params"
done

# spread over the seeds, each against seed 0: sigma, and the seed farthest from it
echo "seed_first = $first_seed"
echo "seed_last = $last_seed"
awk -v list="$(echo $seeds)" '
  function spread(name, unit, digits,   k, s, mean, sum, worst, at) {
    mean = 0; sum = 0; worst = 0; at = 0
    for (k = 1; k <= n; k++) mean += d[name, seed[k]] / n
    for (k = 1; k <= n; k++) {
      sum += (d[name, seed[k]] - mean) ^ 2
      if (at == 0 || (d[name, seed[k]] ^ 2 > worst ^ 2)) { worst = d[name, seed[k]]; at = seed[k] }
    }
    printf "seeds_%s_sigma_%s = %.*f\nseeds_%s_worst_%s = %.*f\nseeds_%s_worst_seed = %d\n", name, unit, digits,
      sqrt(sum / (n - 1)), name, unit, digits, worst, name, at
  }
  {
    s = $1; v[s] = $2; q[s] = $3; up[s] = $6; dn[s] = $7
  }
  END {
    n = split(list, seed, " ")
    for (k = 1; k <= n; k++) {
      s = seed[k]
      d["icp16", s] = 100 * (up[s] / up[0] - 1)
      d["fd_charge", s] = 100 * (q[s] / q[0] - 1)
      d["ratio16", s] = 100 * (dn[s] / up[s] - dn[0] / up[0])
      d["vmid", s] = 1e3 * (v[s] - v[0])
    }
    spread("icp16", "pct", 2)
    spread("fd_charge", "pct", 2)
    spread("ratio16", "pct", 2)
    spread("vmid", "mv", 2)
  }' figures.txt
echo "seeds_char_cpu_s = $(awk -v total="$cpu_total" 'BEGIN { printf "%.1f", total }')"
