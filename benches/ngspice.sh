# Helpers of the benches, sourced with $bench set to the name that starts their error messages

fail() { echo "$bench: $*" >&2; exit 1; }

# require NAME...: the settings that signoff gives a bench
require() {
  local name
  for name in "$@"; do
    [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
  done
}

# CPU seconds of every checked run
cpu_total=0

# deck NAME TITLE [NETLIST] < body: the header, the netlist and the body in NAME.sp
deck() {
  {
    echo "* $2 at $SIGNOFF_CORNER, $SIGNOFF_TEMP C"
    echo ".include $SIGNOFF_HEADER"
    echo ".include ${3:-$SIGNOFF_NETLIST}"
    cat
    echo ".end"
  } > "$1.sp"
}

# add_cpu FILE: the user and system seconds that "time" wrote
add_cpu() {
  cpu_total=$(awk -v total="$cpu_total" 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { print total + $1 + $2; found = 1 }
    END { if (!found) exit 1 }' "$1") || fail "no CPU time in $(pwd)/$1"
}

# run_deck NAME: ngspice on NAME.sp, leaving NAME.log, NAME.cpu and NAME.status. start runs it in
# the background once fewer than $slots runs (1 unless set) are going.
run_deck() {
  local status=0 TIMEFORMAT='%U %S'
  { time ngspice -b "$1.sp" > "$1.log" 2>&1 ; } 2> "$1.cpu" || status=$?
  echo "$status" > "$1.status"
}
start() {
  while [ "$(jobs -rp | wc -l)" -ge "${slots:-1}" ]; do wait -n || true; done
  rm -f "$1.status" "$1.log" "$1.cpu"
  run_deck "$1" &
}

# finish NAME...: waits for every run, then fails on a run that never ended, a non-zero exit or
# a log with an error in it. A failed .meas keeps its old value and is not caught here, so the
# caller checks every measure that it reads.
finish() {
  wait
  local name
  for name in "$@"; do
    [ -s "$name.status" ] || fail "$name never ran"
    if [ "$(cat "$name.status")" != 0 ] \
      || grep -qiE "aborted|timestep too small|unable to open|simulation interrupted|error|no such vector|cannot" "$name.log"; then
      tail -n 20 "$name.log" >&2
      fail "ngspice failed on $name (exit $(cat "$name.status")); see $(pwd)/$name.log"
    fi
    add_cpu "$name.cpu"
  done
}

# run NAME: one deck now
run() {
  start "$1"
  finish "$1"
}

# check_waves FILE...: each wrdata table holds a header and at least ten rows
check_waves() {
  local wave
  for wave in "$@"; do
    [ -s "$wave" ] && [ "$(wc -l < "$wave")" -gt 10 ] || fail "$wave is missing or short"
  done
}

# run_tool NAME WHAT COMMAND...: COMMAND with its output in NAME.txt, its errors in NAME.err and
# its CPU seconds added; WHAT names it when it fails
run_tool() {
  local name=$1 what=$2 status=0 TIMEFORMAT='%U %S'
  shift 2
  { time "$@" > "$name.txt" 2> "$name.err" ; } 2> "$name.cpu" || status=$?
  if [ "$status" -ne 0 ]; then
    cat "$name.err" >&2
    fail "$what failed (exit $status); see $(pwd)/$name.err"
  fi
  add_cpu "$name.cpu"
}

# words NAME FILE: what follows "NAME =" in FILE, as one line of words
words() {
  local value
  value=$(awk -v key="$1" '$1 == key && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print }' "$2")
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}

# figure NAME FILE: the value of "NAME = value" in a measurement's output
figure() {
  local value
  value=$(words "$1" "$2") || exit 1
  echo "${value%% *}"
}

# filter_values: R, C and C1 of pll_filter as the netlist has them, with the run's spread
filter_values() {
  local values
  values=$(awk -v rf="$SIGNOFF_RFACTOR" -v cf="$SIGNOFF_CFACTOR" '
    function si(text,   scale) {
      scale = 1
      if (text ~ /meg$/) { scale = 1e6; sub(/meg$/, "", text) }
      else if (text ~ /k$/) { scale = 1e3; sub(/k$/, "", text) }
      else if (text ~ /p$/) { scale = 1e-12; sub(/p$/, "", text) }
      else if (text ~ /f$/) { scale = 1e-15; sub(/f$/, "", text) }
      else if (text ~ /n$/) { scale = 1e-9; sub(/n$/, "", text) }
      if (text !~ /^[0-9.]+([eE][+-]?[0-9]+)?$/) return -1
      return text * scale
    }
    tolower($1) == ".subckt" && tolower($2) == "pll_filter" {
      for (i = 3; i <= NF; i++) if (split($i, kv, "=") == 2) value[kv[1]] = si(kv[2])
    }
    END { if (value["r"] > 0 && value["c"] > 0 && value["c1"] > 0) print value["r"] * rf, value["c"] * cf, value["c1"] * cf }
  ' "$SIGNOFF_NETLIST")
  [ -n "$values" ] || fail "cannot read r, c and c1 of pll_filter from $SIGNOFF_NETLIST"
  echo "$values"
}

# tuning NAME BANDS VCTRLS TD TSTOP: one short ring run, a line "tuning ..." a point in NAME.txt
tuning() {
  local name=$1 bands=$2 vctrls=$3 td=$4 tstop=$5
  sed -e "s/@BANDS@/$bands/" -e "s/@VCTRLS@/$vctrls/" -e "s/@TD@/$td/" -e "s/@TSTOP@/$tstop/" \
    "$root/benches/ring_tuning.sp" | deck "$name" "ring tuning: bands $bands, VCTRL $vctrls"
  run "$name"
  grep '^tuning ' "$name.log" > "$name.txt" || true
  local expected=$(( $(wc -w <<< "$bands") * $(wc -w <<< "$vctrls") ))
  [ "$(wc -l < "$name.txt")" -eq "$expected" ] || fail "$name gave $(wc -l < "$name.txt") of $expected points; see $name.log"
  awk '$4 !~ /^[0-9.]+[eE][+-]?[0-9]+$/ || $4 <= 0 { exit 1 }' "$name.txt" || fail "$name has a point with no frequency; see $name.log"
}

# frequency_of_band B: $frequency, band B's at $vmid, from a short run kept in bandB.txt
frequency_of_band() {
  [ -s "band$1.txt" ] || tuning "band$1" "$1" "$vmid" 1n 4.5n
  frequency=$(awk '{ print $4 }' "band$1.txt")
}

# band_nearest TARGET_HZ [PROBE [BAND...]]: $band, the one whose frequency is nearest the target,
# by a binary search, as frequency rises with the code. PROBE B sets $frequency to band B's
# (frequency_of_band unless given), and the BANDs it has already read narrow the search first.
band_nearest() {
  local target=$1 probe=${2:-frequency_of_band} low=0 high=15 middle below known
  shift $(( $# < 2 ? $# : 2 ))
  for known in "$@"; do
    "$probe" "$known"
    if awk -v f="$frequency" -v target="$target" 'BEGIN { exit !(f <= target) }'; then
      [ "$known" -le "$low" ] || low=$known
    elif [ "$known" -le "$high" ]; then
      high=$(( known - 1 ))
    fi
  done
  while [ $low -lt $high ]; do
    middle=$(( (low + high + 1) / 2 ))
    "$probe" $middle
    if awk -v f="$frequency" -v target="$target" 'BEGIN { exit !(f <= target) }'; then low=$middle; else high=$(( middle - 1 )); fi
  done
  band=$low
  if [ $band -lt 15 ]; then
    "$probe" $band
    below=$frequency
    "$probe" $(( band + 1 ))
    band=$(awk -v below="$below" -v above="$frequency" -v b=$band -v target="$target" \
      'BEGIN { print (target - below <= above - target) ? b : b + 1 }')
  fi
}

# nodesets FILE: .nodeset lines for every node voltage of the first point of an ASCII raw file
# that "write FILE all" made, for a later run of the same circuit to start its operating point
# from. Internal nodes of the compact model (a # in the name) are left out.
nodesets() {
  awk '/^Variables:/ { names = 1; next } /^Values:/ { names = 0; values = 1; next }
    names { name[$1] = $2; type[$1] = $3; n++; next }
    values {
      value = k == 0 ? $2 : $1
      if (type[k] == "voltage" && name[k] ~ /^v\(/ && name[k] !~ /#/) { printf ".nodeset %s=%s\n", name[k], value; m++ }
      if (++k == n) exit
    }
    END { exit !(m > 100) }' "$1" 2> /dev/null || fail "no operating point in $(pwd)/$1"
}
