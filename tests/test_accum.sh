#!/usr/bin/env bash
# The accumulator's self-checking test (tests/test_accum.sv, Verilator), built in a scratch
# folder outside the tree.
set -euo pipefail
cd "$(dirname "$0")/.."
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
make -s -f mk/cosim.mk test-accum TEST_DIR="$dir"
