#!/usr/bin/env bash
# Model bench: the blocks characterised at the run's corner, then the loop model's rows
set -euo pipefail

bench=model
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

require SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP
root=$(pwd)
model="$root/build/cmake/model/pll_model"
[ -x "$model" ] || fail "$model is missing; run make first"

# Relock is judged at 105 C and the exit rows at 0 and 105 C, so the typical corner's own 25 C,
# which gives the jitter, runs no standby exit decks and the model no relock.
exit_option=""
awk -v t="$SIGNOFF_TEMP" 'BEGIN { exit !(t == 0 || t == 105) }' || exit_option=--no-exit
bash "$root/benches/characterise.sh" $exit_option "$SIGNOFF_DIR/params.txt" > "$SIGNOFF_DIR/char.txt" \
  || fail "the characterisation failed"
cat "$SIGNOFF_DIR/char.txt"
cd "$SIGNOFF_DIR"

run_tool model pll_model "$model" --params params.txt --log model.log rows
relock_names="relock_n16_us relock_n16_locked relock_n28_us relock_n28_locked relock_us relock_locked relock_n"
[ -z "$exit_option" ] || relock_names=""
for name in bw_min_mhz bw_max_mhz pm_min_deg coldlock_us $relock_names; do
  grep -q "^$name = " model.txt || fail "pll_model printed no $name; see $SIGNOFF_DIR/model.txt"
done

# The loop rows are judged at both ends of the temperature range, so the mismatch seeds run
# there. At the typical corner's own 25 C the bench estimates the jitter instead, which the
# specification states at typical.
seeds_cpu=0
if awk -v t="$SIGNOFF_TEMP" 'BEGIN { exit !(t == 0 || t == 105) }'; then
  bash "$root/benches/model_seeds.sh" params.txt model.txt > seeds.txt \
    || fail "the mismatch seeds failed; see $SIGNOFF_DIR/seed_runs"
  grep -vE '^(bw_min_(mhz|n)|bw_max_(mhz|n)|pm_min_(deg|n)|coldlock_(us|n|unlocked)|relock_(us|locked|n)) = ' model.txt
  cat seeds.txt
  seeds_cpu=$(figure seeds_cpu_s seeds.txt)
else
  echo "# $SIGNOFF_TEMP C: nominal devices only; the mismatch seeds run at 0 and 105 C, where the loop rows are judged"
  cat model.txt
  echo "bw_min_nominal_mhz = $(figure bw_min_mhz model.txt)"
fi

# jitter at 7 GHz: the ring's impulse sensitivity and every block's .noise, shaped by the loop
noise_cpu=0
if [ "$SIGNOFF_CORNER" = tt ] && awk -v t="$SIGNOFF_TEMP" 'BEGIN { exit !(t == 25) }'; then
  band=$(figure band_n28 model.txt)
  trim=$(figure trim_n28 model.txt)
  vctrl=$(figure vctrl_lock_v_n28 model.txt)
  # each part's own checks and its sources at 1 MHz; the full lists stay in its output file
  summary_ring='ring_frequency_hz|isf_linearity_pct|isf_zero_ratio_pct|ring_[a-z]+_1mhz_fs2_per_hz'
  summary_pdcp='window_duty|filter_r_check_1mhz|filter_r_check_100mhz|[a-z_]+_a2_per_hz_1mhz|detector_flops_sigma_fs|dividers_sigma_fs'
  for part in ring pdcp; do
    case $part in
      ring) setting=$band ;;
      pdcp) setting=$trim ;;
    esac
    (cd "$root" && bash benches/noise_$part.sh "$setting" "$vctrl" "$SIGNOFF_DIR/noise_$part.txt") > "noise_$part.out" \
      || fail "the $part noise estimate failed; see $SIGNOFF_DIR/noise_$part"
    summary=summary_$part
    grep -E "^(${!summary}|${part}_noise_cpu_s) = " "noise_$part.out" || fail "noise_$part.out holds no summary; see $SIGNOFF_DIR/noise_$part"
    part_cpu=$(figure "${part}_noise_cpu_s" "noise_$part.out")
    noise_cpu=$(awk -v total="$noise_cpu" -v part="$part_cpu" 'BEGIN { print total + part }')
  done
  run_tool jitter "pll_model jitter" "$model" --params params.txt --log jitter.log jitter --nsel 3 --band "$band" \
    --trim "$trim" --noise noise_ring.txt,noise_pdcp.txt --table phase_noise.txt
  grep -q '^jitter_ps = ' jitter.txt || fail "pll_model printed no jitter_ps; see $SIGNOFF_DIR/jitter.txt"
  echo "# jitter: an estimate from the ring's impulse sensitivity and the devices' .noise (model), not random jitter of a noiseless run"
  cat jitter.txt
fi

char_cpu=$(figure char_cpu_s char.txt)
awk -v char="$char_cpu" -v seeds="$seeds_cpu" -v noise="$noise_cpu" -v model="$cpu_total" \
  'BEGIN { printf "cpu_s = %.1f\n", char + seeds + noise + model }'
