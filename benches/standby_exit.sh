# Standby exit at one ratio, sourced after ngspice.sh with $root and $measure set
# VCTRL is held at VDD/2 in the chosen band. Every deck and file is named by M (exit_m7_ring, exit_m7),
# so the ratios can run side by side through start and finish.

# exit_fill M BAND FILE: FILE with the band bits and the ratio filled in
exit_fill() {
  local m=$1 band=$2
  shift 2
  sed -e "s/@B0@/$(( band & 1 ))/" -e "s/@B1@/$(( (band >> 1) & 1 ))/" -e "s/@B2@/$(( (band >> 2) & 1 ))/" \
    -e "s/@B3@/$(( (band >> 3) & 1 ))/" -e "s/@S0@/$(( m & 1 ))/" -e "s/@S1@/$(( (m - 4) >> 1 ))/" -e "s/@M@/$m/g" "$@"
}

# exit_ring_deck M BAND FREQUENCY: exit_mM_ring.sp, the free-running ring of BAND for the exit at M.
# FREQUENCY is a first estimate that sets the step of both runs.
exit_ring_deck() {
  local m=$1 band=$2 step
  [[ $m =~ ^[4-7]$ ]] || fail "M must be 4 to 7, not '$m'"
  [[ $band =~ ^[0-9]+$ && $band -le 15 ]] || fail "the exit band must be 0 to 15, not '$band'"

  # The step is a fiftieth of the period but never more than 3.2 ps. With 4.5 to 5.1 ps the ring run
  # of band 1 at ff, 0 C stopped on a time step too small. Newton failed there down to 1e-23 s steps,
  # under gear too, so the cap steers clear of that point rather than curing it.
  step=$(awk -v f="$3" 'BEGIN { if (!(f > 1e9)) exit 1; if (f < 6.25e9) f = 6.25e9; printf "%.3fp", 1e12 / (50 * f) }') \
    || fail "no ring frequency to size the exit step from ('$3')"
  printf -v "exit_band_m$m" %s "$band"
  printf -v "exit_step_m$m" %s "$step"
  exit_fill "$m" "$band" -e "s/@TSTOP@/5.1n/" -e "s/@STEP@/$step/" -e "s/@OUT@/exit_m${m}_ring.txt/" \
    "$root/benches/decks/restart_ring.sp" | deck "exit_m${m}_ring" "free-running ring for the standby exit, M = $m, band $band"
}

# exit_deck M: exit_mM.sp from the finished free-running run, with REF at 4M over the ring's
# frequency once its bank nodes have settled; sets $exit_ring_hz_mM
exit_deck() {
  local m=$1 band step hz tref ref0 release enable stop
  band=$(exit_setting band "$m")
  step=$(exit_setting step "$m")
  check_waves "exit_m${m}_ring.txt"
  echo "0.0 3.0e-9 5.0e-9" > "exit_m${m}_ring.windows"
  "$measure" char ring --wave "exit_m${m}_ring.txt" --clock 'v(cko)' --vdd "$SIGNOFF_VDD" --band "$band" \
    --windows "exit_m${m}_ring.windows" > "exit_m${m}_ring.fig" 2> "exit_m${m}_ring.err" \
    || { cat "exit_m${m}_ring.err" >&2; fail "no ring frequency for the exit at M = $m"; }
  hz=$(awk 'NF == 3 { print $3 }' "exit_m${m}_ring.fig")
  [ -n "$hz" ] || fail "no ring frequency in $(pwd)/exit_m${m}_ring.fig"
  printf -v "exit_ring_hz_m$m" %s "$hz"

  # The release and PD_EN trail their REF edges by 30 ps, as flop outputs of the logic. The run
  # ends 1.6 ns after the first window's REF edge, which still gives every figure with CK_i 250 ps
  # late.
  tref=$(awk -v f="$hz" -v m="$m" 'BEGIN { printf "%.6e", 4 * m / f }')
  ref0=0.1e-9
  release=$(awk -v r="$ref0" 'BEGIN { printf "%.6e", r + 30e-12 }')
  enable=$(awk -v r="$ref0" -v t="$tref" 'BEGIN { printf "%.6e", r + 1.5 * t + 30e-12 }')
  stop=$(awk -v r="$ref0" -v t="$tref" 'BEGIN { printf "%.3fn", (r + 2 * t + 1.6e-9) * 1e9 }')
  exit_fill "$m" "$band" -e "s/@TREF@/$tref/g" -e "s/@REF0@/$ref0/" -e "s/@RELEASE@/$release/g" -e "s/@EN@/$enable/g" \
    -e "s/@TSTOP@/$stop/" -e "s/@STEP@/$step/" -e "s/@OUT@/exit_m$m.txt/" "$root/benches/decks/restart_exit.sp" \
    | deck "exit_m$m" "standby exit, N = $(( 4 * m )), band $band"
}

# exit_measure M: exit_mM.fig from the finished exit_mM run
exit_measure() {
  local m=$1
  check_waves "exit_m$m.txt"
  "$measure" exit --wave "exit_m$m.txt" --vdd "$SIGNOFF_VDD" --ref 'v(ref)' --release 'v(div_rstn)' --en 'v(en)' \
    --cki 'v(cki)' --ckq 'v(ckq)' --up 'v(xqpdcp.up)' --dn 'v(xqpdcp.dn)' --current 'i(vvctrl)' \
    > "exit_m$m.fig" 2> "exit_m$m.err" || { cat "exit_m$m.err" >&2; fail "the standby exit at M = $m cannot be measured; see $(pwd)/exit_m$m.txt"; }
}

# exit_setting NAME M: what exit_ring_deck kept for M
exit_setting() {
  local name="exit_$1_m$2"
  [ -n "${!name:-}" ] || fail "no exit_ring_deck for M = $2 before its exit deck"
  echo "${!name}"
}

# exit_probe BAND: $frequency, the free-running frequency of BAND, from a short run of the same
# deck kept in exit_probe_bBAND.fig. The step is a fiftieth of a 7.5 GHz period, the fastest band
# that a search for 7 GHz reads.
exit_probe() {
  local name="exit_probe_b$1"
  if [ ! -s "$name.fig" ]; then
    exit_fill 4 "$1" -e "s/@TSTOP@/4.1n/" -e "s/@STEP@/2.667p/" -e "s/@OUT@/$name.txt/" \
      "$root/benches/decks/restart_ring.sp" | deck "$name" "free-running ring, band $1"
    run "$name"
    check_waves "$name.txt"
    echo "0.0 2.0e-9 4.0e-9" > "$name.windows"
    "$measure" char ring --wave "$name.txt" --clock 'v(cko)' --vdd "$SIGNOFF_VDD" --band "$1" --windows "$name.windows" \
      > "$name.fig" 2> "$name.err" || { cat "$name.err" >&2; fail "no frequency for band $1"; }
  fi
  frequency=$(awk 'NF == 3 && $3 > 0 { print $3 }' "$name.fig")
  [ -n "$frequency" ] || fail "no frequency in $(pwd)/$name.fig"
}

# exit_probed: the bands that exit_probe has read, in order
exit_probed() {
  ls exit_probe_b*.fig 2> /dev/null | sed 's/[^0-9]//g' | sort -n || true
}
