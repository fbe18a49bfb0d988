#!/usr/bin/env bash
# Install everything ERLA uses on a fresh machine of this kind (Debian, tools in /opt): the
# Debian packages it calls and the Python packages it imports. Safe to run again.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
for tool in iverilog:iverilog ngspice:ngspice magic:magic; do
  command -v "${tool%%:*}" >/dev/null || need_apt+=("${tool##*:}")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
# the kit: stop early with a clear message if it is missing or unknown
python3 -m erla.kit >/dev/null || exit 2      # prints erla.kit's 'nokit: …' reason
for t in klayout openroad sta yosys magic ngspice iverilog; do
  command -v "$t" >/dev/null || { echo "setup: $t is not on PATH" >&2; exit 2; }
done
echo "setup: ok"
