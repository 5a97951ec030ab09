#!/usr/bin/env bash
# The logic's closed-loop bench (Verilator): passes when it ran and printed failures = 0.
set -euo pipefail
cd "$(dirname "$0")/.."
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
make -s -f mk/logic.mk logic-bench LOGIC_DIR="$dir"
grep -E "^(case|  MISS)" "$dir/run.log" || true
grep -qx "failures = 0" "$dir/run.log"
