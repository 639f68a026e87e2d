#!/usr/bin/env bash
# Icarus build of pll_ctrl for d_cosim: build.sh OUT.vvp NSEL BAND [TRIM]
set -euo pipefail

fail() { echo "build.sh: $*" >&2; exit 1; }

[ $# -eq 3 ] || [ $# -eq 4 ] || fail "usage: build.sh OUT.vvp NSEL BAND [TRIM]"
out=$1
nsel=$2
band=$3
trim=${4:--1}
in_range() { [[ $1 =~ ^[0-9]+$ ]] && [ "$1" -le "$2" ]; }
in_range "$nsel" 3 || fail "NSEL must be 0 to 3, not '$nsel'"
in_range "$band" 15 || fail "BAND must be 0 to 15, not '$band'"
[ $# -eq 3 ] || in_range "$trim" 31 || fail "TRIM must be 0 to 31, not '$trim'"
command -v iverilog > /dev/null || fail "iverilog is not installed"

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$(dirname "$out")"
iverilog -g2012 -Wall -s pll_ctrl_cosim -I "$root/rtl" \
  -Ppll_ctrl_cosim.NSEL="$nsel" -Ppll_ctrl_cosim.BAND="$band" -Ppll_ctrl_cosim.TRIM="$trim" \
  -o "$out" \
  "$root"/rtl/pll_count.sv "$root"/rtl/pll_lockdet.sv "$root"/rtl/pll_regs.sv \
  "$root"/rtl/pll_trim.sv "$root"/rtl/pll_bandsearch.sv "$root"/rtl/pll_seq.sv \
  "$root"/rtl/pll_ctrl.sv "$root"/benches/cosim/pll_ctrl_cosim.sv \
  || fail "iverilog failed on pll_ctrl_cosim"
