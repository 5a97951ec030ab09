#!/usr/bin/env bash
# The project's own tests: every tests/test_*.py and tests/test_*.sh. A test listed in
# tests/misses (name, then its reason) is a known miss: it still runs and is reported, but
# does not fail the run. The last line is "N passed, N failed".
cd "$(dirname "$0")/.."
pass=0; fail=0; missed=0
declare -A miss
if [ -f tests/misses ]; then
  while read -r name reason; do
    [[ -z "$name" || "$name" == \#* ]] && continue
    miss[$name]="$reason"
  done < tests/misses
fi
for t in tests/test_*.py tests/test_*.sh; do
  [ -e "$t" ] || continue
  name=$(basename "$t"); name=${name%.*}
  case "$t" in *.py) cmd=(python3 "$t");; *.sh) cmd=(bash "$t");; esac
  if out=$("${cmd[@]}" 2>&1); then
    echo "PASS $name"; pass=$((pass+1))
  elif [ -n "${miss[$name]+x}" ]; then
    echo "MISS $name (listed: ${miss[$name]})"; echo "$out" | tail -5 | sed 's/^/    /'
    missed=$((missed+1))
  else
    echo "FAIL $name"; echo "$out" | tail -20 | sed 's/^/    /'; fail=$((fail+1))
  fi
done
[ $missed -gt 0 ] && echo "listed misses: $missed (tests/misses)"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
