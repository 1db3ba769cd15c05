#!/usr/bin/env bash
# Set-up on a fresh machine of this project's kind: Debian packages, then the Python venv.
# Python: Debian's /usr/bin/python3.13, because gdsfactory 9.46 and newer need Python 3.12 or newer and
# 3.13 is the system interpreter here (the other interpreters on the machine are 3.11 or live under a
# per-user pyenv that an empty HOME does not find).
set -euo pipefail
cd "$(dirname "$0")/.."

APT_PACKAGES="make git patch python3.13 python3.13-venv"
missing=""
for p in $APT_PACKAGES; do
  dpkg -s "$p" >/dev/null 2>&1 || missing="$missing $p"
done
if [ -n "$missing" ]; then
  echo "setup: installing Debian packages:$missing"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q $missing
fi

# Tools the image provides outside Debian's packages; without them nothing can be signed off.
for t in magic netgen ngspice klayout openroad sta yosys iverilog; do
  command -v "$t" >/dev/null 2>&1 || { echo "setup: FAIL: tool '$t' not on PATH"; exit 1; }
done
for v in PDK_ROOT FLOW_HOME; do
  [ -n "${!v:-}" ] || { echo "setup: FAIL: \$$v is not set"; exit 1; }
done
[ -d "$PDK_ROOT/sky130A" ] || { echo "setup: FAIL: no sky130A under \$PDK_ROOT"; exit 1; }

PYBIN=/usr/bin/python3.13
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c 'import sys; assert sys.version_info[:2] >= (3, 12)' 2>/dev/null; then
  rm -rf .venv
  "$PYBIN" -m venv .venv
fi
# a read that stalls is retried after 30 s (pip's own default wait, or one set in the environment, can hold a
# stalled download for minutes: a clean-clone run of 2026-12-19 spent about 600 s of its set-up so)
.venv/bin/python -m pip install -q --disable-pip-version-check --timeout 30 --retries 10 \
  -r requirements.txt -c requirements.lock
.venv/bin/python -c 'import gdsfactory, klayout.db, yaml, pytest; print("setup: python", __import__("sys").version.split()[0], "gdsfactory", gdsfactory.__version__)'
