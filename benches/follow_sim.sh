#!/usr/bin/env bash
# one sign-off bench at one corner, followed as it runs
set -uo pipefail
config=$1
bench=$2
corner=$3
name=$(basename "$config" .toml)
folder=build/signoff/$name.sim.$bench
log=$folder/spec/$bench/$corner/command.log
verdict=build/$bench-$corner.sim.txt

# start signoff on the bench, which writes the bench's own log as it goes
rm -rf "$folder"
mkdir -p build
echo "$bench at $corner: signoff sim $config $bench --corner $corner"
signoff sim "$config" "$bench" --corner "$corner" > "$verdict" 2>&1 &
sim=$!

# follow that log until signoff ends
until [ -f "$log" ] || ! kill -0 "$sim" 2>/dev/null; do sleep 1; done
[ -f "$log" ] && tail --pid="$sim" -n +1 -f "$log"
wait "$sim"
status=$?
echo
cat "$verdict"

# repeat signoff's word on each row in one closing line
awk -v bench="$bench" -v corner="$corner" -v status="$status" '
  /^row [^,]+, / {
    row = $2; sub(/,$/, "", row)
    rest = $0; sub(/^row [^,]+, /, "", rest)
    if (rest ~ /^met/) met = met " " row
    else if (rest ~ /^missed/) missed = missed " " row
    else if (rest ~ /^not measured/) unmeasured = unmeasured " " row
    else if (rest ~ /^measured/) reported = reported " " row
    else unread = unread " " row
  }
  /the command of bench .* exited/ { crashed = 1 }
  END {
    line = bench " at " corner ": met" (met ? met : " none") "; missed" (missed ? missed : " none") \
           "; not measured" (unmeasured ? unmeasured : " none")
    if (reported) line = line "; reported" reported
    if (unread) line = line "; unread verdict for" unread
    if (crashed) line = line "; the bench itself failed (see above)"
    print line
    exit (status != 0 || missed || unmeasured || unread || crashed || !(met || reported)) ? 1 : 0
  }' "$verdict"
