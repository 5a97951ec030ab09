#!/usr/bin/env bash
# The logic's reset test (Icarus): no unknown output during or after reset.
set -euo pipefail
cd "$(dirname "$0")/.."
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
make -s -f mk/logic.mk logic-reset LOGIC_DIR="$dir" | grep -v "sorry: constant selects" || true
grep -qx "reset_failures = 0" "$dir/reset.log"
