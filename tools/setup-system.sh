#!/usr/bin/env bash
# Debian packages, and a check that the tools that come with the machine are there
set -euo pipefail
if command -v apt-get >/dev/null 2>&1; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make python3 python3-pip git >/dev/null
fi
missing=0
for tool in signoff ngspice magic netgen klayout python3 make; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: the SKY130 kit is not at \$PDK_ROOT/sky130A (PDK_ROOT='${PDK_ROOT:-}')" >&2
  missing=1
fi
[ "$missing" = 0 ] || exit 1
echo "setup: system tools present"
