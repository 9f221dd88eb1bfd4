#!/bin/sh
# usage: sh tests/rtl/rtl.sh (from the project root)
set -u
out=${SIGNOFF_DIR:-build/rtl/bench}
mkdir -p "$out/include" || exit 1

for tool in iverilog vvp timeout; do
  command -v $tool >/dev/null || { echo "rtl: $tool not found" >&2; exit 1; }
done

# the model reads its parameters from denbi_params.svh on the include path
cp model/params_ideal.svh "$out/include/denbi_params.svh" || exit 1

compile() {
  name=$1
  shift
  if ! timeout 60 iverilog -g2012 -Wall -Wno-timescale -I "$out/include" -o "$out/$name.vvp" "$@" \
       > "$out/${name}_compile.log" 2>&1; then
    echo "rtl: iverilog failed on the $name bench, see $out/${name}_compile.log" >&2
    exit 1
  fi
}

simulate() {
  if ! timeout 300 vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1; then
    echo "rtl: vvp failed or timed out on the $1 bench, see $out/$1.log" >&2
    exit 1
  fi
  if [ "$(grep -c '^failures = [0-9][0-9]*$' "$out/$1.log")" -ne 1 ] || grep -q '^watchdog' "$out/$1.log"; then
    echo "rtl: the $1 bench did not reach its end, see $out/$1.log" >&2
    exit 1
  fi
  grep '^FAIL' "$out/$1.log" >&2
  sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$1.log"
}

compile reset rtl/denbi_ctrl.sv tests/rtl/reset_tb.sv
compile logic rtl/denbi_ctrl.sv model/denbi_model.sv tests/rtl/logic_tb.sv

reset_failures=$(simulate reset) || exit 1
logic_failures=$(simulate logic) || exit 1
if [ "$(grep -c '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log")" -ne 1 ]; then
  echo "rtl: the reset bench printed no single reset_unknowns line, see $out/reset.log" >&2
  exit 1
fi

# the reset bench's own load and hold checks count among the failures, so they are judged
# by the same row as the logic bench and not by the exit status
grep '^reset_unknowns = ' "$out/reset.log"
echo "failures = $((reset_failures + logic_failures))"
