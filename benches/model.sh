#!/usr/bin/env bash
# Model bench: the blocks characterised at the run's corner, then the loop model's rows
set -euo pipefail

bench=model
source "$(dirname "${BASH_SOURCE[0]}")/ngspice.sh"

require SIGNOFF_DIR
root=$(pwd)
model="$root/build/cmake/model/pll_model"
[ -x "$model" ] || fail "$model is missing; run make first"

bash "$root/benches/characterise.sh" "$SIGNOFF_DIR/params.txt" > "$SIGNOFF_DIR/char.txt" \
  || fail "the characterisation failed"
cat "$SIGNOFF_DIR/char.txt"
cd "$SIGNOFF_DIR"

run_tool model pll_model "$model" --params params.txt --log model.log rows
for name in bw_min_mhz bw_max_mhz pm_min_deg coldlock_us; do
  grep -q "^$name = " model.txt || fail "pll_model printed no $name; see $SIGNOFF_DIR/model.txt"
done

# the same rows on every mismatch seed; the worst of nominal and seeds stands for each row
bash "$root/benches/model_seeds.sh" params.txt model.txt > seeds.txt \
  || fail "the mismatch seeds failed; see $SIGNOFF_DIR/seed_runs"
grep -vE '^(bw_min_(mhz|n)|bw_max_(mhz|n)|pm_min_(deg|n)|coldlock_(us|n|unlocked)) = ' model.txt
cat seeds.txt

awk -v char="$(awk '$1 == "char_cpu_s" { print $3 }' char.txt)" -v seeds="$(awk '$1 == "seeds_cpu_s" { print $3 }' seeds.txt)" \
  -v model="$cpu_total" 'BEGIN { if (char == "" || seeds == "") exit 1; printf "cpu_s = %.1f\n", char + seeds + model }' \
  || fail "no CPU time from the characterisation or the seeds"
