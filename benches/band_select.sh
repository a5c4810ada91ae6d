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
data='^[[:space:]]*[0-9A-Fa-f]+[[:space:]]*(//.*)?$'
comment='^[[:space:]]*(//.*)?$'
for corner in tt ss_cold ff_hot; do
  file=$tables/vco_khz_$corner.hex
  [ -f "$file" ] || die "missing table $file"
  other=$(grep -c -v -E "$data|$comment" "$file" || true)
  [ "$other" -eq 0 ] || die "$file: $other lines are neither a comment nor one hex number"
  lines=$(grep -c -E "$data" "$file" || true)
  [ "$lines" -eq 32 ] || die "$file: $lines data lines instead of 32"
done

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
