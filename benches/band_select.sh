#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/band_select}
tables=rtl/tables
mkdir -p "$work"

die() {
  echo "band_select: $*" >&2
  exit 1
}

# Prints the one line "NAME = N" of a log, or fails.
figure() {
  local lines
  lines=$(grep -E "^$1 = [0-9]+\$" "$2" || true)
  [ -n "$lines" ] && [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "no single line '$1 = N' in $2"
  printf '%s\n' "$lines"
}

# TABLES
# the model's own reader, which fails on a missing file, a garbled line or a wrong count
python3 -c 'import sys
from hunter_quad import table
for corner in table.CORNERS:
    table.read(table.committed_path(".", corner))' 2> "$work/tables.log" \
  || die "unreadable table, see $work/tables.log"

# COMPILE
iverilog -g2012 -o "$work/bench.vvp" benches/band_select_tb.sv rtl/band_select.sv \
  > "$work/compile.log" 2>&1 || die "bench does not compile, see $work/compile.log"
iverilog -g2012 -o "$work/reset.vvp" benches/band_select_reset_tb.sv rtl/band_select.sv \
  >> "$work/compile.log" 2>&1 || die "reset test does not compile, see $work/compile.log"

# RUN
vvp -n "$work/bench.vvp" "+tables=$tables" > "$work/bench.log" 2>&1 \
  || die "bench run failed, see $work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || die "reset test failed, see $work/reset.log"
for log in "$work/bench.log" "$work/reset.log"; do
  if grep -q -i -E '^(error|warning|fatal)' "$log"; then
    die "simulator complaint in $log"
  fi
done

# FIGURES
cases=$(figure cases "$work/bench.log")
failures=$(figure failures "$work/bench.log")
samples=$(figure samples "$work/reset.log")
unknown=$(figure unknown_outputs "$work/reset.log")
[ "${cases#cases = }" -gt 0 ] || die "bench ran no case"
[ "${samples#samples = }" -gt 0 ] || die "reset test took no sample"
printf '%s\n' "$cases" "$failures" "$samples" "$unknown"
