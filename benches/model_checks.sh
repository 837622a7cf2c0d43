#!/usr/bin/env bash
# Block benches at the slow corner with ngspice's own model checks on.
# signoff's start-up file sets ng_nomodcheck; these runs take its decks and
# run them again under a start-up file that keeps only the BSIM mode.
set -euo pipefail
out=${1:-build/model-checks}
shift || true
benches=${*:-bias ota_loop ptat_start line comparator cap_array isub_copy}
status=0

for bench in $benches; do
  signoff sim signoff/simtherm.toml "$bench" --corner slow --out "$out/$bench" > "$out.$bench.signoff.log" 2>&1 || true
  for deck in "$out/$bench"/spec/"$bench"/*/run.sp; do
    [ -f "$deck" ] || { echo "$bench: no deck written"; status=1; continue; }
    run=$(dirname "$deck")/checked
    mkdir -p "$run"
    cp "$(dirname "$deck")"/*.spice "$run"/ 2>/dev/null || true
    cp "$deck" "$run/run.sp"
    echo "set ngbehavior=hsa" > "$run/.spiceinit"
    if (cd "$run" && HOME="$PWD" timeout 1800 ngspice -b run.sp > run.log 2>&1) && ! grep -qiE 'fatal|not positive|error' "$run/run.log"; then
      echo "$bench $(basename "$(dirname "$deck")"): clean"
    else
      echo "$bench $(basename "$(dirname "$deck")"): $(grep -iE 'fatal|not positive|error' "$run/run.log" | head -2 | tr '\n' ' ')"
      status=1
    fi
  done
done
exit $status
