#!/usr/bin/env bash
# ==============================================================================
# crossings.sh: shortest benches at the corner crossings
# ==============================================================================
# Runs outside CI (make crossings). The crossings lie inside the specified
# ranges but off the locked corners: fast process at low supply and hot, slow
# process at high supply and cold, and typical devices with the passives at
# either end. The locked limits define the corners and cannot be overridden,
# so build/crossings.toml is signoff/miyal.toml without them, plus these four.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
config=build/crossings.toml
benches=${BENCHES:-"shutter shutter_leak cds pd wake"}
jobs=${JOBS:-4}
mkdir -p "$out"

cat > "$config" <<'TOML'
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "corner crossings only; the rows are judged by signoff/miyal.toml"
TOML
grep -v '^include = ' signoff/miyal.toml | sed '/^\[\[spec\]\]/,/^$/d' >> "$config"
cat >> "$config" <<'TOML'

[[corner]]
name    = "ff_3v0_hot"
process = "ff"
vdd     = 3.0
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = {vddd = 1.32}

[[corner]]
name    = "ss_3v6_cold"
process = "ss"
vdd     = 3.6
temp    = -20
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vddd = 1.08}

[[corner]]
name    = "tt_passives_wcs"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vddd = 1.2}

[[corner]]
name    = "tt_passives_bcs"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = {vddd = 1.2}
TOML

runs=()
for bench in $benches; do
    for corner in ff_3v0_hot ss_3v6_cold tt_passives_wcs tt_passives_bcs; do
        runs+=("$bench $corner")
    done
done

printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -L 1 sh -c \
    'signoff sim '"$config"' "$0" --corner "$1" --out '"$out"'/"$0"_"$1" > '"$out"'/"$0"_"$1".log 2>&1 || echo "crossings: $0 at $1 failed"'

for bench in $benches; do
    for corner in ff_3v0_hot ss_3v6_cold tt_passives_wcs tt_passives_bcs; do
        echo "==== $bench $corner"
        run="$out/${bench}_${corner}/spec/$bench/$corner"
        if [ -f "$run/run.log" ]; then
            cat "$run/run.log" "$run/post.log" 2>/dev/null | grep -E '^[a-z0-9_]+ = [-0-9.e+]+$' || true
        fi
        grep -E "failed|ERROR|void" "$out/${bench}_${corner}.log" || true
    done
done
