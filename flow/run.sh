#!/usr/bin/env bash
# putik logic through the stock flow
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
target=${FLOW_TARGET:-all}
blocks=(${*:-putik_tx putik_rx})

# Signoff gives each bench one thread through OMP_NUM_THREADS, which nproc honours, so count
# the machine's cores.
cores=${FLOW_CORES:-$(nproc --all)}

# Route putik_rx on every core once it is routed globally. Its detailed router then runs after
# putik_tx has ended, and in the sign-off run after the other benches too, and its result does
# not depend on its thread count. putik_tx keeps one thread, which costs less CPU time than two
# and still ends first.
declare -A early=([putik_tx]=1 [putik_rx]=2) late=([putik_tx]=1 [putik_rx]=$cores)
[ "$cores" -lt 2 ] && early[putik_rx]=1

# take one block to the target, the stages after global routing on their own thread count
run_block() {
  local block=$1
  local flow=(make -C "$work/$block" -f "$FLOW_HOME/Makefile"
              DESIGN_CONFIG="$root/flow/$block.mk" PUTIK_ROOT="$root" WORK_HOME="$work/$block")
  local log=$work/$block/make.log
  if [ "$target" != all ]; then
    "${flow[@]}" NUM_CORES="${early[$block]}" "$target" > "$log" 2>&1
    return
  fi
  "${flow[@]}" NUM_CORES="${early[$block]}" grt > "$log" 2>&1 || return 1
  echo "flow: $block routed globally, the rest with NUM_CORES=${late[$block]}"
  "${flow[@]}" NUM_CORES="${late[$block]}" >> "$log" 2>&1
}

# run the blocks side by side, each into its own folder
declare -A jobs
for block in "${blocks[@]}"; do
  [ -f "$root/flow/$block.mk" ] && [ -n "${early[$block]:-}" ] || { echo "flow: no configuration for $block"; exit 1; }
  echo "flow: $block to $target with NUM_CORES=${early[$block]} into $work/$block"
  mkdir -p "$work/$block"
  run_block "$block" &
  jobs[$block]=$!
done

# report each block as it ends
failed=0
for block in "${blocks[@]}"; do
  if wait "${jobs[$block]}"; then
    echo "flow: $block done"
  else
    echo "flow: $block failed, see $work/$block/make.log"
    tail -n 20 "$work/$block/make.log"
    failed=1
  fi
done
exit $failed
