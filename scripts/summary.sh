#!/usr/bin/env bash
# The closing summary of `make all`: the cells built, the steps that passed (from build/reports/steps.txt, which
# scripts/timed writes) and where the library views and the routed block are. It prints; it judges nothing
# (each step already failed the build if its gate failed). Nonzero exit when a file it reads is missing.
cd "$(dirname "$0")/.." || exit 1
steps=build/reports/steps.txt
[ -f "$steps" ] || { echo "summary: FAIL: $steps is missing (no step was timed)"; exit 1; }
lib=llsc
echo
echo "== make all: summary"
echo "cells built (build/gds/):   $(ls build/gds/*.gds 2>/dev/null | xargs -rn1 basename | sed 's/\.gds$//' | tr '\n' ' ')"
echo "steps passed:               $(grep -c ' PASS$' "$steps") of $(grep -c '' "$steps") (times in $steps)"
grep -v ' PASS$' "$steps" | sed 's/^/  not passed: /'
echo "library views:"
for f in build/lef/$lib.lef build/lib/${lib}__*.lib build/verilog/$lib.v; do
  [ -f "$f" ] && echo "  $f" || { echo "summary: FAIL: $f is missing"; exit 1; }
done
echo "  per cell, committed beside each source: cells/<cell>/<cell>.lef, <cell>.v, <cell>__<corner>.lib, <cell>.cdl"
echo "routed block:               build/block/ (merged GDS llsc_blk.gds, run_summary.json; sign-off in build/block/signoff)"
