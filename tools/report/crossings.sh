#!/usr/bin/env bash
# Writes doc/crossings.md from the runs that make crossings leaves in build/crossings
set -euo pipefail

fail() { echo "crossings: $*" >&2; exit 1; }

[ $# -eq 2 ] || fail "usage: crossings.sh RUNS_FOLDER OUT_MD"
runs=$1
out=$2
limits=signoff/pll.limits.toml
config=signoff/pll.toml
[ -f "$limits" ] && [ -f "$config" ] || fail "run it from the project's root"
[ -d "$runs" ] || fail "no folder $runs; run make crossings"

cases=${CROSSINGS:-ss_cold ff_hot_low ss_passives ff_passives}
benches=${CROSSING_BENCHES:-pump restart ring model}

# rows: name, figure, min, max, unit, stretch from every [[spec]]
rows=$(awk '
  function flush() { if (name != "") print name "|" figure "|" low "|" high "|" unit "|" stretch; name = figure = low = high = unit = stretch = "" }
  /^\[/ { flush(); inside = ($0 == "[[spec]]"); next }
  !inside { next }
  {
    line = $0
    sub(/[ \t]*#.*$/, "", line)
    if (line !~ /^[a-z_]+ *= */) next
    key = line; sub(/ *=.*$/, "", key)
    value = line; sub(/^[a-z_]+ *= */, "", value); gsub(/"/, "", value)
    if (key == "name") name = value
    else if (key == "figure") figure = value
    else if (key == "min") low = value
    else if (key == "max") high = value
    else if (key == "unit") unit = value
    else if (key == "stretch" && value == "true") stretch = "stretch"
  }
  END { flush() }' "$limits" "$config")
[ -n "$rows" ] || fail "no [[spec]] rows in $limits or $config"

# corners: name, vdd, temp, rfactor, cfactor
corners=$(awk '
  function flush() { if (name != "") print name "|" vdd "|" temp "|" rfactor "|" cfactor; name = "" }
  /^\[/ { flush(); inside = ($0 == "[[corner]]"); next }
  !inside { next }
  /^name *=/ { name = $0; sub(/^name *= *"/, "", name); sub(/".*$/, "", name) }
  /^vdd *=/ { vdd = $3 }
  /^temp *=/ { temp = $3 }
  /^params *=/ {
    rfactor = $0; sub(/.*rfactor *= */, "", rfactor); sub(/[ ,}].*$/, "", rfactor)
    cfactor = $0; sub(/.*cfactor *= */, "", cfactor); sub(/[ ,}].*$/, "", cfactor)
  }
  END { flush() }' "$limits")

# rows that signoff/pending lists
pending=$(awk '/^pll:spec:[a-z_0-9]+ / { sub(/^pll:spec:/, "", $1); print $1 }' signoff/pending 2>/dev/null || true)
listed() { grep -qx "$1" <<< "$pending"; }
stretch() { awk -F'|' -v row="$1" '$1 == row && $6 == "stretch" { found = 1 } END { exit !found }' <<< "$rows"; }

key() { awk -v key="$2" -F ' = ' '$1 == key { print $2; found = 1 } END { if (!found) exit 1 }' "$1"; }

# one line a run: crossing|bench|exit|wall|cpu|commit|command|reason
records=""
for crossing in $cases; do
  for bench in $benches; do
    record="$runs/${bench}_$crossing.run"
    [ -f "$record" ] || fail "no record $record; run make crossings"
    exit_code=$(key "$record" exit) && wall=$(key "$record" wall_s) && cpu=$(key "$record" cpu_s) \
      && commit=$(key "$record" commit) && command=$(key "$record" command) || fail "garbled record $record"
    reason=""
    if [ "$exit_code" != 0 ]; then
      reason=$(awk '/^row [a-z_0-9]+, / && !/^row [a-z_0-9]+, (met|measured)/ {
          line = $0; sub(/^row /, "", line); sub(/: .*$/, "", line); sub(/,/, "", line)
          list = list (list == "" ? "" : ", ") line }
        END { print list }' "$runs/${bench}_$crossing.log")
      # a bench that stopped names the step in its own log
      for file in "$runs/${bench}_$crossing"/spec/"$bench"/*/command.log; do
        [ -f "$file" ] || continue
        stop=$(grep -m 1 -E "^[a-z_]+: .*failed" "$file" | sed 's/; see .*//' || true)
        [ -z "$stop" ] || reason="at $(basename "$(dirname "$file")") the bench stopped ($stop); ${reason:+rows: $reason}"
      done
      [ -n "$reason" ] || reason=$(grep -E "^SIGNOFF ERROR|^Traceback|^[a-z_]+: " "$runs/${bench}_$crossing.log" | head -n 1 || true)
      [ -n "$reason" ] || reason=$(grep -v '^$' "$runs/${bench}_$crossing.log" | tail -n 1 || true)
    fi
    records="$records$crossing|$bench|$exit_code|$wall|$cpu|$commit|$command|${reason//|/\\|}"$'\n'
  done
done

# figures: crossing|bench|row|temp|value, and verdicts: crossing|bench|row|status
figures=""
verdicts=""
for crossing in $cases; do
  for bench in $benches; do
    values="$runs/${bench}_$crossing/spec/values.csv"
    hand="$runs/${bench}_$crossing/passives.csv"
    if [ -f "$hand" ]; then
      # the pump deck run by hand at a passive crossing (benches/pump_passives.sh); the values.csv
      # and verdicts beside it are signoff's at the corner's own passives, so they are not read
      head -n 1 "$hand" | grep -qx 'figure,where,value' || fail "garbled header in $hand"
      lines=$(awk -F, -v crossing="$crossing" -v bench="$bench" -v spec="$rows" '
        BEGIN { n = split(spec, list, "\n"); for (i = 1; i <= n; i++) { split(list[i], f, "|"); row[f[2]] = row[f[2]] " " f[1]; low[f[1]] = f[3]; high[f[1]] = f[4] } }
        NR > 1 {
          if (NF != 3 || $3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || !($1 in row)) { print "garbled line " NR " of " FILENAME > "/dev/stderr"; exit 1 }
          temp = $2; if (!sub(/.*temp=/, "", temp)) temp = "?"; sub(/ .*$/, "", temp); sub(/\.0$/, "", temp)
          n = split(row[$1], names, " ")
          for (i = 1; i <= n; i++) {
            print "F|" crossing "|" bench "|" names[i] "|" temp "|" $3
            if ((low[names[i]] != "" && $3 < low[names[i]]) || (high[names[i]] != "" && $3 > high[names[i]])) missed[names[i]] = 1
            seen[names[i]] = 1
          }
        }
        END { for (name in seen) print "V|" crossing "|" bench "|" name "|" (name in missed ? "missed" : "met") " on the schematic (deck by hand)" }' "$hand") \
        || fail "cannot read $hand"
      [ -n "$lines" ] || fail "no figures in $hand"
      figures="$figures$(sed -n 's/^F|//p' <<< "$lines")"$'\n'
      verdicts="$verdicts$(sed -n 's/^V|//p' <<< "$lines")"$'\n'
      continue
    fi
    if [ -f "$values" ]; then
      head -n 1 "$values" | tr -d '\r' | grep -q '^row,where,value,unit,netlist$' || fail "garbled header in $values"
      figures="$figures$(awk -F, -v crossing="$crossing" -v bench="$bench" '{ sub(/\r$/, "") } NR > 1 {
          if (NF != 5 || $3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "garbled line " NR " of " FILENAME > "/dev/stderr"; exit 1 }
          temp = $2; if (!sub(/.*temp=/, "", temp)) temp = "?"; sub(/ .*$/, "", temp); sub(/\.0$/, "", temp)
          print crossing "|" bench "|" $1 "|" temp "|" $3 }' "$values")"$'\n' || fail "cannot read $values"
    fi
    verdicts="$verdicts$(awk -v crossing="$crossing" -v bench="$bench" '/^row [a-z_0-9]+, / {
        row = $2; sub(/,$/, "", row)
        status = $0; sub(/^row [a-z_0-9]+, /, "", status); sub(/: .*$/, "", status)
        print crossing "|" bench "|" row "|" status }' "$runs/${bench}_$crossing.log")"$'\n'
  done
done

# figures that each run printed into its own log: crossing|bench|temp|key|value. They stand in
# where signoff gave a row no value because another run of the same row failed.
log_figures=""
for crossing in $cases; do
  for bench in $benches; do
    for file in "$runs/${bench}_$crossing"/spec/"$bench"/*temp_*/command.log; do
      [ -f "$file" ] || continue
      temp=$(basename "$(dirname "$file")" | sed -E 's/.*temp_([-0-9.]+).*/\1/; s/\.0$//')
      log_figures="$log_figures$(awk -v crossing="$crossing" -v bench="$bench" -v temp="$temp" \
        'NF == 3 && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print crossing "|" bench "|" temp "|" $1 "|" $3 }' "$file")"$'\n'
    done
  done
done
from_log() {
  printf '%s' "$log_figures" | awk -F'|' -v crossing="$1" -v bench="$2" -v temp="$3" -v key="$4" \
    '$1 == crossing && $2 == bench && $3 == temp && $4 == key { value = $5 } END { if (value != "") print value }'
}

# the model bench's seed figures: crossing|temp|key|value
seed_figures=""
for crossing in $cases; do
  for file in "$runs/model_$crossing"/spec/model/*/seeds.txt; do
    [ -f "$file" ] || continue
    # rows without a temperature of their own add a run at the corner's temperature, which repeats one of these
    [[ $file == */*temp_*/seeds.txt ]] || continue
    temp=$(basename "$(dirname "$file")" | sed -E 's/.*temp_([-0-9.]+).*/\1/; s/\.0$//')
    seed_figures="$seed_figures$(awk -v crossing="$crossing" -v temp="$temp" 'NF == 3 && $2 == "=" { print crossing "|" temp "|" $1 "|" $3 }' "$file")"$'\n'
  done
done
seed_of() { printf '%s' "$seed_figures" | awk -F'|' -v crossing="$1" -v temp="$2" -v key="$3" '$1 == crossing && $2 == temp && $3 == key { print $4; exit }'; }

# the model rows that name the seed that set them
declare -A seed_key=([bandwidth_low]=bw_min_seed [bandwidth_high]=bw_max_seed [phase_margin]=pm_min_seed [cold_lock]=coldlock_seed)
who() {
  local seed
  [ -n "${seed_key[$3]:-}" ] || return 0
  seed=$(seed_of "$1" "$2" "${seed_key[$3]}")
  case $seed in
    "") ;;
    0) printf 'nominal' ;;
    *) printf 'seed %s' "$seed" ;;
  esac
}

# temperatures that the runs of a crossing reached
temps_of() { printf '%s' "$figures" | awk -F'|' -v crossing="$1" '$1 == crossing && !seen[$4]++ { print $4 }' | sort -n | tr '\n' ' '; }

source_of() { if [ "$1" = model ]; then echo "model"; else echo "schematic, $1"; fi; }

limit_of() {
  awk -F'|' -v row="$1" '$1 == row {
    unit = $5 == "" ? "" : " " $5
    if ($3 != "" && $4 != "") print ">= " $3 ", <= " $4 unit
    else if ($3 != "") print ">= " $3 unit
    else if ($4 != "") print "<= " $4 unit }' <<< "$rows"
}

# crossing NAME: corner|vdd|temperature|rfactor|cfactor|title from the command of its runs
crossing() {
  local command corner vdd temp rfactor cfactor title
  command=$(printf '%s' "$records" | awk -F'|' -v crossing="$1" '$1 == crossing { print $7; exit }')
  corner=$(sed -E 's/.*--corner ([a-z]+).*/\1/' <<< "$command")
  IFS='|' read -r _ vdd temp rfactor cfactor < <(grep "^$corner|" <<< "$corners") || fail "no corner $corner in $limits"
  title=$corner
  temp="0 and 105 C"
  if [[ $command =~ --at\ temp=([0-9.]+)( |$) ]]; then temp="${BASH_REMATCH[1]} C"; title="$title at $temp"; fi
  [[ $command =~ --at\ vdd=([0-9.]+) ]] && vdd=${BASH_REMATCH[1]} && title="$title and $vdd V"
  [[ $command =~ --at\ rfactor=([0-9.]+) ]] && rfactor=${BASH_REMATCH[1]} && title="$title with rfactor $rfactor"
  [[ $command =~ --at\ cfactor=([0-9.]+) ]] && cfactor=${BASH_REMATCH[1]} && title="$title and cfactor $cfactor"
  echo "$corner|$vdd|$temp|$rfactor|$cfactor|$title"
}

{
  cat <<'EOF'
# Crossings of the ranges

Each corner in `signoff/pll.limits.toml` moves supply and passives together with the devices.
The ss corner pairs slow devices with 0.665 V and passives 1.2 times their value, and ff pairs
fast devices with 0.735 V and passives 0.8 times their value. Most rows run at 0 and 105 C at
each corner. The specification's ranges also allow other pairings, and we run each block's
shortest bench once at four of them outside CI. These crossings are ss at 0 C, ff at 105 C on
the low supply of 0.665 V, and the passives against the devices (ss with rfactor and cfactor 0.8,
ff with 1.2). For the rows that CI runs at both temperatures, ss at 0 C repeats a CI condition,
so those figures also show that the crossing runs agree with CI. A block that stops working or
misses a row at a crossing gets a note in the design failure notes (section Crossings of the
ranges).

The pump and restart benches cover pll_qpdcp and pll_bias, the ring bench covers pll_ring,
pll_div2, pll_obuf, pll_fdcp and pll_filter, and the model bench characterises every block at the
run's condition and runs the loop model on those figures. The pump, restart and ring figures are
from the schematic with 0.15 fF on every local net. The model bench's rows are model figures
from blocks characterised on the schematic.

signoff refuses the pump bench with --at rfactor or --at cfactor, because the deck itself names
neither (every resistor and capacitor is in pll_bias and pll_qpdcp), and signoff/pending keeps
that as a 'tool:' row. At the two passive crossings `benches/pump_passives.sh` stands in: signoff
writes and runs the pump deck at the corner and both temperatures, and ngspice runs each deck
again with its rfactor and cfactor set to the crossing's. Its figures and verdicts below are
marked "deck by hand"; the verdict there compares the figure with the row's limits.

This file is generated by `tools/report/crossings.sh` from the runs of `make crossings` in
`build/crossings`, so change the script or rerun the target rather than edit it.

## Crossings

| crossing | corner | supply | temperature | rfactor | cfactor |
|---|---|---|---|---|---|
EOF
  for crossing in $cases; do
    IFS='|' read -r corner vdd temp rfactor cfactor _ < <(crossing "$crossing")
    echo "| $crossing | $corner | $vdd V | $temp | $rfactor | $cfactor |"
  done

  echo
  echo "## Runs"
  echo
  commits=$(printf '%s' "$records" | awk -F'|' '!seen[$6]++ { print $6 }')
  if [ "$(wc -l <<< "$commits")" = 1 ]; then
    echo "The runs are from commit $commits, with one ngspice run at a time."
  else
    first=$(head -n 1 <<< "$commits")
    same="hold the same"
    while read -r commit; do
      git diff --quiet "${first%% *}" "${commit%% *}" -- analog benches signoff rtl model tools/measure 2> /dev/null || same="differ in their"
    done <<< "$commits"
    echo "The runs are from commits $(paste -sd, <<< "$commits" | sed 's/,/, /g; s/\(.*\), /\1 and /'), which $same circuits,"
    echo "benches, logic, model and measurement, as the table gives for each run."
  fi
  echo "CPU is the user and system time of the run and its children."
  echo
  echo "| crossing | bench | commit | command | exit | wall (s) | CPU (s) |"
  echo "|---|---|---|---|---|---|---|"
  printf '%s' "$records" | awk -F'|' '{ printf "| %s | %s | %s | `%s` | %s | %.0f | %.0f |\n", $1, $2, $6, $7, $3, $4, $5 }'
  printf '%s' "$records" | awk -F'|' '{ wall += $4; cpu += $5 } END { printf "\nThe runs took %.0f s of wall time and %.0f s of CPU in all.\n", wall, cpu }'
  echo
  echo "In the tables below, a model row names the seed that set its worst figure (nominal for the"
  echo "devices without mismatch). A figure marked bench log was printed by the bench at that"
  echo "temperature, but signoff gave the row no value there because another run of the row failed."

  for crossing in $cases; do
    temps=$(temps_of "$crossing")
    echo
    echo "## $(crossing "$crossing" | cut -d'|' -f6)"
    echo
    header="| row | source | limit |"
    rule="|---|---|---|"
    for temp in $temps; do header="$header $temp C |"; rule="$rule---|"; done
    echo "$header verdict |"
    echo "$rule---|"
    for bench in $benches; do
      exit_code=$(printf '%s' "$records" | awk -F'|' -v crossing="$crossing" -v bench="$bench" '$1 == crossing && $2 == bench { print $3 }')
      while IFS='|' read -r row figure _; do
        [ "${figure%%.*}" = "$bench" ] || continue
        line="| $row | $(source_of "$bench") | $(limit_of "$row") |"
        for temp in $temps; do
          value="not run"
          [ -f "$runs/${bench}_$crossing/spec/values.csv" ] || [ -f "$runs/${bench}_$crossing/passives.csv" ] && value=$(printf '%s' "$figures" | awk -F'|' -v crossing="$crossing" \
            -v bench="$bench" -v row="$row" -v temp="$temp" '$1 == crossing && $2 == bench && $3 == row && $4 == temp { printf "%.4g", $5; found = 1 }
            END { if (!found) printf "no figure" }')
          notes=$(who "$crossing" "$temp" "$row")
          if [ "$value" = "no figure" ]; then
            logged=$(from_log "$crossing" "$bench" "$temp" "${figure#*.}")
            [ -z "$logged" ] || { value=$(printf '%.4g' "$logged"); notes="${notes:+$notes, }bench log"; }
          fi
          [[ $value == [0-9-]* ]] && [ -n "$notes" ] && value="$value ($notes)"
          line="$line $value |"
        done
        verdict=$(printf '%s' "$verdicts" | awk -F'|' -v crossing="$crossing" -v bench="$bench" -v row="$row" \
          '$1 == crossing && $2 == bench && $3 == row { print $4; exit }')
        [ -n "$verdict" ] || verdict="no verdict (exit $exit_code)"
        listed "$row" && verdict="$verdict, listed in signoff/pending"
        stretch "$row" && verdict="$verdict (stretch goal)"
        echo "$line $verdict |"
      done <<< "$rows"
    done
  done

  echo
  echo "## Worst of each row"
  echo
  echo "The worst figure over every crossing and temperature is the one nearest its limit or furthest"
  echo "past it. Its margin is in the row's unit and is negative past the limit."
  echo
  echo "| row | limit | worst | margin | crossing | temperature | verdict there |"
  echo "|---|---|---|---|---|---|---|"
  for bench in $benches; do
    while IFS='|' read -r row figure low high unit _; do
      [ "${figure%%.*}" = "$bench" ] || continue
      candidates=$( { printf '%s' "$figures" | awk -F'|' -v bench="$bench" -v row="$row" '$2 == bench && $3 == row { print $1 "|" $4 "|" $5 "|" }'
        printf '%s' "$log_figures" | awk -F'|' -v bench="$bench" -v key="${figure#*.}" '$2 == bench && $4 == key { print $1 "|" $3 "|" $5 "|log" }'; } \
        | awk -F'|' '!seen[$1 "|" $2]++')
      worst=$(printf '%s\n' "$candidates" | awk -F'|' -v low="$low" -v high="$high" '
        NF == 4 {
          margin = 1e300
          if (low != "") margin = $3 - low
          if (high != "" && high - $3 < margin) margin = high - $3
          if (!found || margin < best) { best = margin; line = $1 "|" $2 "|" $3 "|" $4 "|" margin; found = 1 }
        }
        END { if (found) print line }')
      if [ -z "$worst" ]; then
        note="none"
        [ "$row" = jitter ] && note="estimated at tt, 25 C only, where the specification states it"
        listed "$row" && note="listed in signoff/pending"
        stretch "$row" && note="stretch goal"
        echo "| $row | $(limit_of "$row") | no figure at any crossing | | | | $note |"
        continue
      fi
      IFS='|' read -r crossing temp value origin margin <<< "$worst"
      verdict=$(printf '%s' "$verdicts" | awk -F'|' -v crossing="$crossing" -v bench="$bench" -v row="$row" \
        '$1 == crossing && $2 == bench && $3 == row { print $4; exit }')
      notes=$(who "$crossing" "$temp" "$row")
      [ "$origin" = log ] && notes="${notes:+$notes, }bench log"
      printf '| %s | %s | %.4g%s%s | %.3g | %s | %s C | %s |\n' "$row" "$(limit_of "$row")" "$value" "${unit:+ $unit}" \
        "${notes:+ ($notes)}" "$margin" "$crossing" "$temp" "${verdict:-none}"
    done <<< "$rows"
  done

  if [ -n "$seed_figures" ]; then
    echo
    echo "## Mismatch seeds in the model bench"
    echo
    echo "The model bench characterises seeds 1 to 20 at each condition and runs the loop model on each"
    echo "seed. These figures are not rows, and the plan's figures stand beside them."
    echo
    header="| figure | plan |"
    rule="|---|---|"
    conditions=$(printf '%s' "$seed_figures" | awk -F'|' '!seen[$1 "|" $2]++ { print $1 "|" $2 }')
    while IFS='|' read -r crossing temp; do header="$header $crossing, $temp C |"; rule="$rule---|"; done <<< "$conditions"
    echo "$header"
    echo "$rule"
    for figure in "seeds_icp16_sigma_pct|sigma(Icp) at code 16|4 %|%" "seeds_fd_charge_sigma_pct|sigma(FD charge)|6 %|%" \
      "seeds_ratio16_sigma_pct|sigma(Idn/Iup) at code 16|1 %|%" "seeds_vmid_sigma_mv|sigma(VMID)|6 mV|mV" \
      "coldlock_unlocked_runs|runs without lock|0|"; do
      IFS='|' read -r name label plan unit <<< "$figure"
      line="| $label | $plan |"
      while IFS='|' read -r crossing temp; do
        value=$(seed_of "$crossing" "$temp" "$name")
        line="$line ${value:-none}${value:+${unit:+ $unit}} |"
      done <<< "$conditions"
      echo "$line"
    done
  fi

  failed=$(printf '%s' "$records" | awk -F'|' '$3 != 0')
  if [ -n "$failed" ]; then
    echo
    echo "## Failed runs"
    echo
    echo "A run exits non-zero when it misses a row, gives no figure for one or is refused by signoff."
    echo "The reason given is the rows that signoff did not find met, or else the first error line of"
    echo "the run's log."
    echo
    echo "| crossing | bench | exit | reason |"
    echo "|---|---|---|---|"
    printf '%s\n' "$failed" | awk -F'|' '{ reason = $8; for (i = 9; i <= NF; i++) reason = reason "|" $i; print "| " $1 " | " $2 " | " $3 " | " reason " |" }'
  fi
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "crossings: wrote $out"
