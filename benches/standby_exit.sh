# Standby exit at N = 28, sourced after ngspice.sh by the restart bench and the characterisation,
# with $root and $measure set. VCTRL is held at VDD/2 in the chosen band.

# exit_ring_deck BAND FREQUENCY: exit_ring.sp, the free-running ring of BAND. FREQUENCY is a first
# estimate that sets the step of both runs.
exit_ring_deck() {
  exit_band=$1
  exit_step=$(awk -v f="$2" 'BEGIN { if (!(f > 1e9)) exit 1; printf "%.3fp", 1e12 / (50 * f) }') \
    || fail "no ring frequency to size the exit step from ('$2')"
  exit_bits=(-e "s/@B0@/$(( exit_band & 1 ))/" -e "s/@B1@/$(( (exit_band >> 1) & 1 ))/"
    -e "s/@B2@/$(( (exit_band >> 2) & 1 ))/" -e "s/@B3@/$(( (exit_band >> 3) & 1 ))/")
  sed "${exit_bits[@]}" -e "s/@TSTOP@/7.6n/" -e "s/@STEP@/$exit_step/" -e "s/@OUT@/exit_ring.txt/" \
    "$root/benches/decks/restart_ring.sp" | deck exit_ring "free-running ring for the standby exit, band $exit_band"
}

# exit_deck: exit.sp from the finished free-running run, with REF at N over the ring's frequency
# once its bank nodes have settled; sets $exit_ring_hz
exit_deck() {
  local tref ref0 release enable stop
  check_waves exit_ring.txt
  echo "0.0 5.5e-9 7.5e-9" > exit_ring.windows
  "$measure" char ring --wave exit_ring.txt --clock 'v(cko)' --vdd "$SIGNOFF_VDD" --band "$exit_band" \
    --windows exit_ring.windows > exit_ring.fig 2> exit_ring.err || { cat exit_ring.err >&2; fail "no ring frequency for the exit"; }
  exit_ring_hz=$(awk 'NF == 3 { print $3 }' exit_ring.fig)
  [ -n "$exit_ring_hz" ] || fail "no ring frequency in $(pwd)/exit_ring.fig"

  # The release and PD_EN trail their REF edges by 30 ps, as flop outputs of the logic.
  tref=$(awk -v f="$exit_ring_hz" 'BEGIN { printf "%.6e", 28 / f }')
  ref0=0.2e-9
  release=$(awk -v r="$ref0" 'BEGIN { printf "%.6e", r + 30e-12 }')
  enable=$(awk -v r="$ref0" -v t="$tref" 'BEGIN { printf "%.6e", r + 1.5 * t + 30e-12 }')
  stop=$(awk -v r="$ref0" -v t="$tref" 'BEGIN { printf "%.3fn", (r + 2 * t + 2.0e-9) * 1e9 }')
  sed "${exit_bits[@]}" -e "s/@TREF@/$tref/g" -e "s/@REF0@/$ref0/" -e "s/@RELEASE@/$release/g" -e "s/@EN@/$enable/g" \
    -e "s/@TSTOP@/$stop/" -e "s/@STEP@/$exit_step/" -e "s/@OUT@/exit.txt/" "$root/benches/decks/restart_exit.sp" \
    | deck exit "standby exit, N = 28, band $exit_band"
}

# exit_measure: exit.fig from the finished exit run
exit_measure() {
  check_waves exit.txt
  "$measure" exit --wave exit.txt --vdd "$SIGNOFF_VDD" --ref 'v(ref)' --release 'v(div_rstn)' --en 'v(en)' \
    --cki 'v(cki)' --ckq 'v(ckq)' --up 'v(xqpdcp.up)' --dn 'v(xqpdcp.dn)' --current 'i(vvctrl)' > exit.fig 2> exit.err \
    || { cat exit.err >&2; fail "the standby exit cannot be measured; see $(pwd)/exit.txt"; }
}

# exit_run BAND FREQUENCY: all three in turn
exit_run() {
  exit_ring_deck "$1" "$2"
  run exit_ring
  exit_deck
  run exit
  exit_measure
}
