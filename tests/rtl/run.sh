#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

status=0
for bench in "$root"/tests/rtl/tb_*.sv; do
  name=$(basename "$bench" .sv)
  if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/tests/rtl" -o "$out/$name.vvp" "$bench" "$root"/rtl/*.sv > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "$name: COMPILE ERROR"
    status=1
    continue
  fi
  if [ -s "$out/$name.compile.log" ]; then
    cat "$out/$name.compile.log"
  fi
  if vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 && grep -q "^$name: .* 0 failures$" "$out/$name.log"; then
    grep "^$name: " "$out/$name.log"
  else
    grep "FAIL\|^$name: \|FATAL" "$out/$name.log" | head -20
    echo "$name: FAILED (log in build/rtl/$name.log)"
    status=1
  fi
done

exit $status
