#!/usr/bin/env bash
# Writes doc/wire_loads.md to stdout: every binding row at 1x and 2x wire load, side by side
set -euo pipefail

usage="usage: wire_loads.sh --command TEXT (--1x|--2x) RUN [--rows NAME,...] VALUES.csv... [(--1x|--2x) RUN ...]..."
fail() { echo "wire_loads: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
limits_files=("$root/signoff/pll.limits.toml" "$root/signoff/pll.toml")

# runs: each group is a side, a description, the rows taken from it (all unless --rows) and its
# values files; an earlier group of a side takes a row at a condition before a later one
command=""
groups=()
files=()
side=""
while [ $# -gt 0 ]; do
  case "$1" in
    --command)
      [ $# -ge 2 ] || fail "$usage"
      command=$2
      shift 2
      ;;
    --1x|--2x)
      [ $# -ge 3 ] || fail "$usage"
      side=${1#--}
      run=$2
      [ -n "$run" ] || fail "a run needs a description"
      groups+=("$side	$run	")
      shift 2
      ;;
    --rows)
      [ $# -ge 2 ] && [ -n "$side" ] && [ -n "$2" ] || fail "$usage"
      last=$(( ${#groups[@]} - 1 ))
      groups[last]="${groups[last]%	*}	$2"
      shift 2
      ;;
    *)
      [ -n "$side" ] || fail "$usage"
      [ -s "$1" ] || fail "$1 is missing or empty"
      [ "$(head -n 1 "$1" | tr -d '\r')" = "row,where,value,unit,netlist" ] || fail "$1 is not a values.csv of signoff"
      files+=("${#groups[@]}	$1")
      shift
      ;;
  esac
done
[ -n "$command" ] || fail "$usage"
[ "${#groups[@]}" -gt 0 ] || fail "$usage"
for side in 1x 2x; do
  printf '%s\n' "${groups[@]}" | grep -q "^$side	" || fail "no --$side run given"
done
for index in $(seq 1 "${#groups[@]}"); do
  printf '%s\n' "${files[@]}" | grep -q "^$index	" || fail "run $index has no values file"
done
for file in "${limits_files[@]}"; do
  [ -s "$file" ] || fail "$file is missing"
done

{
  for file in "${limits_files[@]}"; do
    echo "@limits	$file"
    cat "$file"
  done
  for group in "${groups[@]}"; do
    echo "@group	$group"
  done
  for entry in "${files[@]}"; do
    echo "@values	${entry%%	*}	${entry#*	}"
    tail -n +2 "${entry#*	}"
  done
} | awk -v command="$command" '
function fail(message) { print "wire_loads: " message > "/dev/stderr"; failed = 1; exit 1 }
function unquote(text) { gsub(/^[ \t]*"|"[ \t]*$/, "", text); return text }
function number(text) { return text ~ /^[ \t]*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[ \t]*$/ }
function shown(value) {
  if (value == "") return ""
  return sprintf("%.5g", value)
}
# "temp=25.0" as "temp=25", so that runs with and without --at temp line up
function tidy(where,    count, token, k, text) {
  count = split(where, token, " ")
  for (k = 1; k <= count; k++) {
    if (token[k] ~ /=/ && number(substr(token[k], index(token[k], "=") + 1)))
      token[k] = substr(token[k], 1, index(token[k], "=")) (substr(token[k], index(token[k], "=") + 1) + 0)
    text = text (k > 1 ? " " : "") token[k]
  }
  return text
}
function signed(value) { return value == 0 ? "0" : (value > 0 ? "+" : "") sprintf("%.3g", value) }

# distance to the nearer limit, positive inside; the limit itself in bound[]
function margin(row, value,    low, high) {
  low = (row in minimum) ? value - minimum[row] : ""
  high = (row in maximum) ? maximum[row] - value : ""
  if (low == "" || (high != "" && high < low)) { bound[row] = maximum[row]; return high }
  bound[row] = minimum[row]
  return low
}
function percent(row, amount) {
  if (bound[row] == 0 || unit[row] == "dBc") return ""
  return signed(100 * amount / (bound[row] < 0 ? -bound[row] : bound[row])) " %"
}
function limit_text(row,    text) {
  if (row in minimum) text = "at least " minimum[row]
  if (row in maximum) text = text (text == "" ? "" : ", ") "at most " maximum[row]
  return text
}
function logic_note(text) { return text ~ /^logic\./ ? "RTL, no netlist" : "" }
function row_name(row) { return "`" name[row] "`" (note[row] == "" ? "" : " (" note[row] ")") }

# a [[spec]] block ends at the next table header
function close_spec() {
  if (!inspec) return
  inspec = 0
  if (spec_name == "" || spec_figure == "") fail("a [[spec]] without a name or a figure")
  if (spec_stretch == "true") return
  if (!spec_has_min && !spec_has_max) fail("row " spec_name " has no limit")
  rows++
  name[rows] = spec_name
  figure[rows] = spec_figure
  unit[rows] = spec_unit
  if (spec_has_min) minimum[rows] = spec_min
  if (spec_has_max) maximum[rows] = spec_max
  row_of[spec_name] = rows
  note[rows] = spec_figure in seed_note ? seed_note[spec_figure] : logic_note(spec_figure)
}

BEGIN {
  FS = "\n"
  seed_note["model.bw_min_mhz"] = "worst of nominal and 20 mismatch seeds"
  seed_note["model.bw_max_mhz"] = "worst of nominal and 20 mismatch seeds"
  seed_note["model.pm_min_deg"] = "worst of nominal and 20 mismatch seeds"
  seed_note["model.coldlock_us"] = "worst of nominal and 20 mismatch seeds"
  seed_note["pdcp.spe_ps"] = "worst of 20 mismatch seeds over the control window"
  seed_note["pdcp.spur_dbc"] = "worst of 20 mismatch seeds"
}

/^@limits\t/ { close_spec(); mode = "limits"; next }
/^@group\t/ {
  close_spec()
  split($0, part, "\t")
  groups++
  group_side[groups] = part[2]
  group_run[groups] = part[3]
  if (part[4] != "") {
    count = split(part[4], picked, ",")
    for (k = 1; k <= count; k++) {
      if (!(picked[k] in row_of)) fail("--rows names " picked[k] ", which is no binding row")
      group_rows[groups, picked[k]] = 1
    }
    group_picks[groups] = part[4]
  }
  group_label[groups] = substr("ABCDEFGHIJKLMNOPQRSTUVWXYZ", groups, 1)
  next
}
/^@values\t/ {
  mode = "values"
  split($0, part, "\t")
  group = part[2]
  source = part[3]
  next
}

mode == "limits" && /^[ \t]*\[/ {
  close_spec()
  inbench = $0 ~ /^[ \t]*\[\[bench\]\][ \t]*$/
  if ($0 ~ /^[ \t]*\[\[spec\]\][ \t]*$/) {
    inspec = 1
    spec_name = spec_figure = spec_unit = spec_stretch = ""
    spec_has_min = spec_has_max = 0
  }
  next
}
mode == "limits" && inbench && /^[ \t]*name[ \t]*=/ {
  text = $0
  sub(/^[^=]*=[ \t]*/, "", text)
  bench[unquote(text)] = 1
  next
}
mode == "limits" && inspec && /^[ \t]*[a-z_]+[ \t]*=/ {
  key = $0
  sub(/[ \t]*=.*/, "", key)
  gsub(/[ \t]/, "", key)
  text = $0
  sub(/^[^=]*=[ \t]*/, "", text)
  sub(/[ \t]+#.*$/, "", text)
  if (key == "name") spec_name = unquote(text)
  else if (key == "figure") spec_figure = unquote(text)
  else if (key == "unit") spec_unit = unquote(text)
  else if (key == "stretch") spec_stretch = text
  else if (key == "min" || key == "max") {
    if (!number(text)) fail("row " spec_name " has a " key " that is not a number: " text)
    if (key == "min") { spec_min = text + 0; spec_has_min = 1 } else { spec_max = text + 0; spec_has_max = 1 }
  }
  next
}
mode == "limits" && /^[ \t]*params[ \t]*=/ && match($0, /cwire[ \t]*=[ \t]*[-+0-9.eE]+/) {
  text = substr($0, RSTART, RLENGTH)
  sub(/^[^=]*=[ \t]*/, "", text)
  if (!((text + 0) in cwire_seen)) { cwire_seen[text + 0] = 1; base_cwire = base_cwire (base_cwire == "" ? "" : ", ") text * 1e15 " fF" }
  next
}

# values: the 2x runs name cwire in the condition, which is dropped so that both sides line up
# signoff writes values.csv with CRLF line ends
mode == "values" {
  sub(/\r$/, "")
  if ($0 == "") next
  count = split($0, field, ",")
  if (count != 5) fail(source ": a line without five fields: " $0)
  where = field[2]
  if (match(where, /cwire=[^ ]+/)) {
    text = substr(where, RSTART + 6, RLENGTH - 6)
    if (!number(text)) fail(source ": a cwire that is not a number in " where)
    if (!((text + 0) in wide_seen)) { wide_seen[text + 0] = 1; wide_cwire = wide_cwire (wide_cwire == "" ? "" : ", ") text * 1e15 " fF" }
    if (group_side[group] == "1x") fail(source ": a 1x run with cwire set (" where ")")
    sub(/ ?cwire=[^ ]+/, "", where)
  }
  where = tidy(where)
  if (!number(field[3])) fail(source ": a value that is not a number: " $0)
  if (!(field[1] in row_of)) next
  if (group in group_picks && !((group, field[1]) in group_rows)) next
  row = row_of[field[1]]
  side = group_side[group]
  key = row SUBSEP where
  if (!((key, side) in value)) {
    value[key, side] = field[3] + 0
    run_of[key, side] = group_label[group]
    used[group] = 1
  }
  if (!(key in seen_where)) {
    seen_where[key] = 1
    conditions[row]++
    condition[row, conditions[row]] = where
  }
  next
}

END {
  if (failed) exit 1
  if (rows == 0) fail("no binding row in the limits files")
  if (wide_cwire == "") fail("no 2x run names cwire in its conditions")

  print "# Wire loads"
  print ""
  print "Nothing analog is drawn on ASAP7 yet, so the routing of every block is stood in for by one"
  print "capacitor of `{cwire}` to VSS on each local net of the schematics (" base_cwire " at every corner of"
  print "`signoff/pll.limits.toml`). As our layout check we double it to " wide_cwire ", which stands for routes"
  print "about twice as long as assumed, and run every bench of `signoff/pll.toml` again with nothing"
  print "else changed, at each corner and temperature that its rows use. The tables set each binding"
  print "row beside the same row of a sign-off run at 1x. Every figure is from the schematic or from"
  print "the model fed by it, as the row says in `signoff/pll.limits.toml`. The logic bench reads no"
  print "netlist, so its rows cannot move with the wire load."
  print ""
  print "This file is generated by `tools/report/wire_loads.sh`, with this command:"
  print ""
  print "    " command
  print ""
  print "## Runs"
  print ""
  print "| run | wire load | commit and command |"
  print "|---|---|---|"
  for (g = 1; g <= groups; g++) {
    picks = group_picks[g]
    gsub(/,/, ", ", picks)
    print "| " group_label[g] " | " group_side[g] " | " group_run[g] (picks == "" ? "" : " (only " picks " taken from it)") \
      (used[g] ? "" : " (no binding row taken from it)") " |"
  }
  print ""
  print "An earlier run of a side gives a row at a condition before a later one, and the last column"
  print "of the table names the runs that each line comes from."

  # worst condition of each row at each side, and the largest move
  for (row = 1; row <= rows; row++) {
    for (c = 1; c <= conditions[row]; c++) {
      key = row SUBSEP condition[row, c]
      for (s = 1; s <= 2; s++) {
        side = s == 1 ? "1x" : "2x"
        if (!((key, side) in value)) continue
        m = margin(row, value[key, side])
        if (!((row, side) in worst) || m < worst_margin[row, side]) {
          worst[row, side] = c
          worst_margin[row, side] = m
        }
        if (m < 0) failing[row, side] = 1
      }
      if ((key, "1x") in value && !((key, "2x") in value)) missing++
      if ((key, "1x") in value && (key, "2x") in value) {
        moved = margin(row, value[key, "2x"]) - margin(row, value[key, "1x"])
        scale = (bound[row] == 0 || unit[row] == "dBc") ? "" : 100 * moved / (bound[row] < 0 ? -bound[row] : bound[row])
        if (scale != "" && (!(row in largest) || scale < largest[row])) largest[row] = scale
      }
    }
  }

  print ""
  print "## Worst condition of each row"
  print ""
  print "Margin is the distance from the figure to the nearer limit, positive where the row is met."
  print "A move below zero means that the doubled wire load ate into the margin."
  print ""
  print "| row | limit | unit | worst at 1x | margin 1x | worst at 2x | margin 2x | status at 2x |"
  print "|---|---|---|---|---|---|---|---|"
  for (row = 1; row <= rows; row++) {
    if (conditions[row] == 0) continue
    line = "| " row_name(row) " | " limit_text(row) " | " unit[row] " | "
    for (s = 1; s <= 2; s++) {
      side = s == 1 ? "1x" : "2x"
      if ((row, side) in worst) {
        c = worst[row, side]
        line = line shown(value[row SUBSEP condition[row, c], side]) " at " condition[row, c] " | " shown(worst_margin[row, side]) " | "
      } else
        line = line "not run | | "
    }
    if (!((row, "2x") in worst)) status = "**not run at 2x**"
    else if ((row, "2x") in failing) status = "**FAILS at 2x**" (((row, "1x") in failing) ? " (fails at 1x too)" : "")
    else status = "met"
    print line status " |"
  }

  print ""
  print "## Every condition"
  print ""
  print "| row | condition | 1x | 2x | margin 1x | margin 2x | moved | moved, % of limit | runs |"
  print "|---|---|---|---|---|---|---|---|---|"
  for (row = 1; row <= rows; row++) {
    for (c = 1; c <= conditions[row]; c++) {
      key = row SUBSEP condition[row, c]
      one = (key, "1x") in value
      two = (key, "2x") in value
      line = "| " row_name(row) " | " condition[row, c] " | "
      line = line (one ? shown(value[key, "1x"]) : "not run") " | " (two ? shown(value[key, "2x"]) : "**not run**") " | "
      m1 = one ? margin(row, value[key, "1x"]) : ""
      m2 = two ? margin(row, value[key, "2x"]) : ""
      line = line shown(m1) " | " (two && m2 < 0 ? "**" shown(m2) " FAILS**" : shown(m2)) " | "
      if (one && two) line = line signed(m2 - m1) " | " percent(row, m2 - m1) " | "
      else line = line " | | "
      print line (one ? run_of[key, "1x"] : "") "/" (two ? run_of[key, "2x"] : "") " |"
    }
  }

  print ""
  print "## Rows without a figure"
  print ""
  print "These binding rows were printed by no run on either side, so they have no margin here."
  print ""
  print "| row | figure | limit | why |"
  print "|---|---|---|---|"
  for (row = 1; row <= rows; row++) {
    if (conditions[row] != 0) continue
    split(figure[row], part, ".")
    why = (part[1] in bench) ? "the " part[1] " bench printed no " part[2] : "`signoff/pll.toml` has no " part[1] " bench"
    print "| " row_name(row) " | " figure[row] " | " limit_text(row) (unit[row] == "" ? "" : " " unit[row]) " | " why " |"
  }

  # rows that lost most, as a share of the limit
  print ""
  print "## Largest moves"
  print ""
  print "The rows whose margin shrank most at one condition, as a share of the limit:"
  print ""
  for (n = 1; n <= 5; n++) {
    pick = 0
    for (row in largest)
      if (!(row in listed) && largest[row] < 0 && (!pick || largest[row] < largest[pick])) pick = row
    if (!pick) break
    listed[pick] = 1
    print "- " row_name(pick) ": " signed(largest[pick]) " %"
  }
  if (n == 1) print "- none; no margin shrank"

  # a condition of the 1x run that the 2x runs lack is a bench that did not run, so the doc is
  # written with it marked and the script still fails
  if (missing) fail(missing " rows at a condition of the 1x run have no 2x figure")
}
'
