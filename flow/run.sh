#!/usr/bin/env bash
# putik logic through the stock flow
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
# Signoff gives each bench one thread through OMP_NUM_THREADS, which nproc honours, so count
# the machine's cores and let each block's routers use up to two of them.
cores=${FLOW_CORES:-$(nproc --all)}
[ "$cores" -gt 2 ] && cores=2
blocks=${*:-putik_tx putik_rx}

# run the blocks side by side, each into its own folder
declare -A jobs
for block in $blocks; do
  [ -f "$root/flow/$block.mk" ] || { echo "flow: no configuration for $block"; exit 1; }
  echo "flow: $block on $cores cores into $work/$block"
  mkdir -p "$work/$block"
  make -C "$work/$block" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/$block.mk" PUTIK_ROOT="$root" \
    WORK_HOME="$work/$block" NUM_CORES="$cores" > "$work/$block/make.log" 2>&1 &
  jobs[$block]=$!
done

# report each block as it ends
failed=0
for block in $blocks; do
  if wait "${jobs[$block]}"; then
    echo "flow: $block done"
  else
    echo "flow: $block failed, see $work/$block/make.log"
    tail -n 20 "$work/$block/make.log"
    failed=1
  fi
done
exit $failed
