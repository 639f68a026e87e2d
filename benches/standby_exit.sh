# Standby exit at one ratio, sourced after ngspice.sh with $root and $measure set
# VCTRL is held at VDD/2 in the chosen band. The exit's decks and files are named by M (exit_m7_ring,
# exit_m7) and the probes by band (exit_probe_b12), so they can run side by side through start and
# finish.

# exit_fill M BAND FILE: FILE with the band bits and the ratio filled in
exit_fill() {
  local m=$1 band=$2
  shift 2
  sed -e "s/@B0@/$(( band & 1 ))/" -e "s/@B1@/$(( (band >> 1) & 1 ))/" -e "s/@B2@/$(( (band >> 2) & 1 ))/" \
    -e "s/@B3@/$(( (band >> 3) & 1 ))/" -e "s/@S0@/$(( m & 1 ))/" -e "s/@S1@/$(( (m - 4) >> 1 ))/" -e "s/@M@/$m/g" "$@"
}

# The ring and exit runs take a fiftieth of the ring's period as their step, but never more than
# 3.2 ps. With 4.5 to 5.1 ps the ring run of band 1 at ff, 0 C stopped on a time step too small.
# Newton failed there down to 1e-23 s steps, under gear too, so the cap steers clear of that point
# rather than curing it.
exit_step_max=3.200p

# exit_step FREQUENCY: the step of the ring and exit runs for a ring at FREQUENCY
exit_step() {
  awk -v f="$1" -v cap="${exit_step_max%p}" 'BEGIN { if (!(f > 1e9)) exit 1; step = 1e12 / (50 * f)
    printf "%.3fp", step < cap ? step : cap }'
}

# exit_ring NAME BAND STEP TITLE: NAME.sp, the free-running ring of BAND for 5.1 ns
exit_ring() {
  exit_fill 4 "$2" -e "s/@TSTOP@/5.1n/" -e "s/@STEP@/$3/" -e "s/@OUT@/$1.txt/" \
    "$root/benches/decks/restart_ring.sp" | deck "$1" "$4"
}

# exit_ring_measure NAME BAND: NAME.fig, the frequency of the finished run NAME once its bank
# nodes have settled
exit_ring_measure() {
  check_waves "$1.txt"
  echo "0.0 3.0e-9 5.0e-9" > "$1.windows"
  "$measure" char ring --wave "$1.txt" --clock 'v(cko)' --vdd "$SIGNOFF_VDD" --band "$2" --windows "$1.windows" \
    > "$1.fig" 2> "$1.err" || { cat "$1.err" >&2; fail "no frequency for band $2 in $1"; }
}

# exit_ring_deck M BAND FREQUENCY: the free-running run that sets REF for the exit at M, from
# FREQUENCY as a first estimate of the step. A band's probe already is that run when the step
# is the cap, and exit_mM_ring.sp is written otherwise.
exit_ring_deck() {
  local m=$1 band=$2 step ring
  [[ $m =~ ^[4-7]$ ]] || fail "M must be 4 to 7, not '$m'"
  [[ $band =~ ^[0-9]+$ && $band -le 15 ]] || fail "the exit band must be 0 to 15, not '$band'"
  step=$(exit_step "$3") || fail "no ring frequency to size the exit step from ('$3')"
  ring="exit_m${m}_ring"
  if [ "$step" = "$exit_step_max" ] && [ -s "exit_probe_b$band.fig" ]; then
    ring="exit_probe_b$band"
  else
    exit_ring "$ring" "$band" "$step" "free-running ring for the standby exit, M = $m, band $band"
  fi
  printf -v "exit_band_m$m" %s "$band"
  printf -v "exit_step_m$m" %s "$step"
  printf -v "exit_ring_m$m" %s "$ring"
}

# exit_deck M: exit_mM.sp from the finished free-running run, with REF at 4M over the ring's
# frequency once its bank nodes have settled; sets $exit_ring_hz_mM
exit_deck() {
  local m=$1 band step ring hz tref ref0 release enable stop
  band=$(exit_setting band "$m")
  step=$(exit_setting step "$m")
  ring=$(exit_setting ring "$m")
  [ -s "$ring.fig" ] || exit_ring_measure "$ring" "$band"
  hz=$(awk 'NF == 3 { print $3 }' "$ring.fig")
  [ -n "$hz" ] || fail "no ring frequency in $(pwd)/$ring.fig"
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

# exit_probes BAND...: exit_probe_bBAND.fig of every BAND not yet read, the runs side by side.
# Each run is the one that the exit takes to set REF in a band below 6.25 GHz, at the cap of the
# step, so it serves for both there.
exit_probes() {
  local band name names=""
  for band in $(printf '%s\n' "$@" | sort -nu); do
    [ -s "exit_probe_b$band.fig" ] && continue
    exit_ring "exit_probe_b$band" "$band" "$exit_step_max" "free-running ring, band $band"
    names="$names exit_probe_b$band"
  done
  [ -n "$names" ] || return 0
  for name in $names; do start "$name"; done
  finish $names
  for name in $names; do exit_ring_measure "$name" "${name#exit_probe_b}"; done
}

# exit_probe BAND: $frequency, the free-running frequency of BAND at VDD/2
exit_probe() {
  exit_probes "$1"
  frequency=$(awk 'NF == 3 && $3 > 0 { print $3 }' "exit_probe_b$1.fig")
  [ -n "$frequency" ] || fail "no frequency in $(pwd)/exit_probe_b$1.fig"
}

# exit_probed: the bands that exit_probe has read, in order
exit_probed() {
  ls exit_probe_b*.fig 2> /dev/null | sed 's/[^0-9]//g' | sort -n || true
}

# exit_band_of M: $band, the band nearest 4M x 250 MHz, and its $frequency. The search starts from
# the two bands around the target in the tuning staircase at VDD/2 (ring_curves.txt), whose ring
# runs within 0.3 % of the exit's, and the probes decide.
exit_band_of() {
  local target="$(( $1 * 1000 ))e6" below
  [ "$(awk -v v="$vmid" '$2 == v' ring_curves.txt | wc -l)" -eq 16 ] || fail "ring_curves.txt lacks a band at VMID $vmid"
  below=$(awk -v v="$vmid" -v t="$target" 'BEGIN { b = 0 } $2 == v && $3 <= t && $1 > b { b = $1 } END { print b }' ring_curves.txt)
  exit_probes "$below" "$(( below < 15 ? below + 1 : 15 ))"
  band_nearest "$target" exit_probe $(exit_probed)
  exit_probe "$band"
}
