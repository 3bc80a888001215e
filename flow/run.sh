#!/usr/bin/env bash
# putik logic through the stock flow
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
target=${FLOW_TARGET:-all}
blocks=(${*:-putik_tx putik_rx})

# Signoff gives each bench one thread through OMP_NUM_THREADS, which nproc honours, so count
# the machine's cores. Each block takes up to two of them until global routing ends.
cores=${FLOW_CORES:-$(nproc --all)}
share=$(( cores / ${#blocks[@]} ))
[ "$share" -gt 2 ] && share=2
[ "$share" -lt 1 ] && share=1

# threads of one block before and after global routing
declare -A early late
for block in "${blocks[@]}"; do
  early[$block]=$share
  late[$block]=$share
done
last=${blocks[-1]}
spare=$(( cores - share * (${#blocks[@]} - 1) ))
[ "$spare" -gt 2 ] && spare=2
[ "$spare" -gt "$share" ] && early[$last]=$spare && late[$last]=$spare

# putik_rx's detailed router takes every core. It starts after putik_tx has ended, and in the
# sign-off run the other benches have ended too. The router's result does not depend on its
# thread count (runs/flow.md, section on the router's threads).
[ -n "${early[putik_rx]:-}" ] && late[putik_rx]=$cores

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
  echo "flow: $block routed globally, detailed routing on ${late[$block]} cores"
  "${flow[@]}" NUM_CORES="${late[$block]}" >> "$log" 2>&1
}

# run the blocks side by side, each into its own folder
declare -A jobs
for block in "${blocks[@]}"; do
  [ -f "$root/flow/$block.mk" ] || { echo "flow: no configuration for $block"; exit 1; }
  echo "flow: $block to $target on ${early[$block]} cores into $work/$block"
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
