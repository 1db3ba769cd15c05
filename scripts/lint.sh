#!/usr/bin/env bash
# The lint gate: ruff (pinned in requirements.txt) over the whole tree with the rules of ruff.toml. One verdict
# line; nonzero exit when ruff finds anything, is missing, or cannot read its configuration.
cd "$(dirname "$0")/.." || exit 1
ruff=.venv/bin/ruff
if [ ! -x "$ruff" ]; then echo "FAIL lint: $ruff is not installed (run make setup)"; exit 1; fi
if [ ! -f ruff.toml ]; then echo "FAIL lint: ruff.toml is missing"; exit 1; fi
out=$("$ruff" check --no-cache --config ruff.toml . 2>&1); rc=$?
if [ $rc -eq 0 ]; then
  echo "PASS lint: ruff $("$ruff" --version | cut -d' ' -f2), rules of ruff.toml, no finding"
  exit 0
fi
printf '%s\n' "$out" | tail -40
echo "FAIL lint: ruff exited $rc ($(printf '%s\n' "$out" | grep -cE '^[A-Z]+[0-9]+ ') findings)"
exit 1
