#!/usr/bin/env bash
# Logic bench: the control logic closed around the loop model, and the Icarus reset test
set -euo pipefail

fail() { echo "logic: $*" >&2; exit 1; }

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set; run this bench through signoff"
root=$(pwd)
bench="$root/build/cmake/tests/logic/bench/pll_logic_bench"
reset="$root/build/rtl/reset_tb.vvp"
[ -x "$bench" ] || fail "$bench is missing; run make first"
[ -f "$reset" ] || fail "$reset is missing; run make test first"
command -v vvp > /dev/null || fail "vvp is not installed"
cd "$SIGNOFF_DIR"
TIMEFORMAT='%U %S'

# reset test
status=0
{ time vvp -n "$reset" > reset.log 2>&1 ; } 2> reset.cpu || status=$?
[ $status -eq 0 ] || { tail -n 20 reset.log >&2; fail "the reset test failed to run (exit $status)"; }
[ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' reset.log || true)" = 1 ] \
  || fail "the reset test did not print exactly one count of unknown outputs"
summary=$(tail -n 1 reset.log)
[[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]] || fail "the reset test ended without its summary"
reset_failures=${BASH_REMATCH[2]}

# logic bench
status=0
{ time "$bench" --params-dir "$root/tests/cases/model" --log bench.log > bench.txt 2> bench.err ; } 2> bench.cpu \
  || status=$?
[ $status -eq 0 ] || { cat bench.err >&2; fail "pll_logic_bench failed (exit $status); see $SIGNOFF_DIR/bench.txt"; }
figure() {
  [ "$(grep -c "^$1 = [0-9][0-9]*$" bench.txt || true)" = 1 ] || fail "pll_logic_bench printed no single $1"
  awk -v name="$1" '$1 == name { print $3 }' bench.txt
}
checks=$(figure checks)
failures=$(figure failures)
[ "$checks" -gt 0 ] || fail "pll_logic_bench ran no check"
[ "$(grep -cE '^(ok  |FAIL) ' bench.txt || true)" = "$checks" ] || fail "pll_logic_bench printed $checks checks but not one line each"
[ "$(grep -c '^FAIL ' bench.txt || true)" = "$failures" ] || fail "pll_logic_bench's failure count disagrees with its lines"
[ "$(tail -n 1 bench.txt)" = "$((checks - failures)) passed, $failures failed" ] \
  || fail "pll_logic_bench ended without its summary"

# The band search's own cases, counted apart so that a slip in the search shows even while
# other cases of the bench are still listed as misses
search_failures=$(grep -cE '^FAIL (search_rho|search_nearer|search_fails|end_band|cold_lock|vmid_wait)/' bench.txt || true)
search_checks=$(grep -cE '^(ok  |FAIL) (search_rho|search_nearer|search_fails|end_band|cold_lock|vmid_wait)/' bench.txt || true)
[ "$search_checks" -gt 0 ] || fail "pll_logic_bench ran no band search case"

cat bench.txt
echo "search_checks = $search_checks"
echo "search_failures = $search_failures"
grep '^unknown_outputs = ' reset.log
echo "reset_failures = $reset_failures"
cat reset.cpu bench.cpu | awk '{ total += $1 + $2 } END { printf "cpu_s = %.1f\n", total }'
