#!/usr/bin/env bash
# ==============================================================================
# run.sh                           stock OpenROAD flow on both logic halves
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
halves=("$@")
[ ${#halves[@]} -gt 0 ] || halves=(myscoil_tx myscoil_rx)

# ---- file list ---------------------------------------------------------------
# Every design file in rtl/ is listed once, and every listed file exists.
list=$rtl/sources.f
[ -f "$list" ] || { echo "run.sh: missing $list" >&2; exit 1; }
listed=$(sed -e 's://.*::' "$list" | tr -s ' \t' '\n\n' | sed '/^$/d')
for name in $listed; do
  [ -f "$rtl/$name" ] || { echo "run.sh: $list names $name, which does not exist" >&2; exit 1; }
done
repeated=$(sort <<< "$listed" | uniq -d)
[ -z "$repeated" ] || { echo "run.sh: $list names $repeated twice" >&2; exit 1; }
for path in "$rtl"/*.sv; do
  name=$(basename "$path")
  case $name in *_tb.sv) continue ;; esac
  grep -qxF "$name" <<< "$listed" || { echo "run.sh: $name is missing from $list" >&2; exit 1; }
done

# ---- work folder -------------------------------------------------------------
# The flow's make takes up a WORK_HOME of an earlier run where it stopped.
if [ -z "${WORK_HOME:-}" ]; then
  WORK_HOME=$(mktemp -d "${TMPDIR:-/tmp}/myscoil-flow-XXXXXX")
fi
WORK_HOME=$(mkdir -p "$WORK_HOME" && cd "$WORK_HOME" && pwd)
case $WORK_HOME/ in
  "$root"/*) echo "run.sh: WORK_HOME must lie outside $root" >&2; exit 1 ;;
esac
echo "flow work folder: $WORK_HOME"

# ---- both halves side by side ------------------------------------------------
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"

# OpenROAD's idle OpenMP threads otherwise spin, which took the RX half's global
# placement on eight threads from 220 to 514 CPU-s, taken from the benches
# beside it.
export OMP_WAIT_POLICY=PASSIVE
declare -A jobs
for half in "${halves[@]}"; do
  case $half in myscoil_tx | myscoil_rx) ;; *) echo "run.sh: no half $half" >&2; exit 1 ;; esac
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$WORK_HOME" \
    DESIGN_NAME="$half" RTL_DIR="$rtl" finish > "$WORK_HOME/$half.log" 2>&1 &
  jobs[$half]=$!
done

status=0
for half in "${halves[@]}"; do
  if wait "${jobs[$half]}"; then
    echo "$half: done"
  else
    echo "$half: the flow failed, see $WORK_HOME/$half.log" >&2
    tail -n 20 "$WORK_HOME/$half.log" >&2
    status=1
  fi
done
exit $status
