#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/model"
mkdir -p "$out"
cd "$root"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_model_smoke.vvp" -f model/cestrel_model.f rtl/*.sv \
    tests/model/tb_model_smoke.sv > "$out/compile.log" 2>&1 || [ -s "$out/compile.log" ]; then
  cat "$out/compile.log"
  echo "tb_model_smoke: COMPILE ERROR or warning"
  exit 1
fi

status=0

# LOCK FROM A TRUSTED WARM START ON EVERY SET
for params in tests/cases/model_*.params; do
  name=$(basename "$params" .params)
  if vvp -n "$out/tb_model_smoke.vvp" +cestrel_params="$params" +cestrel_seed=1 > "$out/$name.log" 2>&1 \
      && grep -q "^tb_model_smoke: lock 1 .* 0 assertions$" "$out/$name.log"; then
    grep "^tb_model_smoke: " "$out/$name.log" | sed "s/^tb_model_smoke:/tb_model_smoke $name:/"
  else
    tail -5 "$out/$name.log"
    echo "tb_model_smoke $name: FAILED (log in build/model/$name.log)"
    status=1
  fi
done

# BAD PARAMETER FILES MUST STOP THE MODEL
for params in tests/cases/bad/*.params; do
  name=$(basename "$params" .params)
  if vvp -n "$out/tb_model_smoke.vvp" +cestrel_params="$params" +cestrel_seed=1 > "$out/bad_$name.log" 2>&1; then
    echo "parameter reader: $name accepted (log in build/model/bad_$name.log)"
    status=1
  elif grep -q "FATAL: .*model parameters: " "$out/bad_$name.log"; then
    echo "parameter reader: $name rejected"
  else
    tail -3 "$out/bad_$name.log"
    echo "parameter reader: $name stopped for another reason"
    status=1
  fi
done

exit $status
