#!/usr/bin/env bash
# Installs what a fresh machine lacks for `make` and `make test`. Idempotent; needs root for apt.
set -euo pipefail
need_apt=()
command -v cmake >/dev/null || need_apt+=(cmake)
command -v g++ >/dev/null || need_apt+=(g++)
command -v make >/dev/null || need_apt+=(make)
[ -f /usr/include/boost/polygon/polygon.hpp ] || need_apt+=(libboost-dev)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "install.sh: apt-get install ${need_apt[*]}"
  apt-get update -qq && apt-get install -y -qq "${need_apt[@]}"
fi
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
if [ ! -x "$PY" ]; then
  echo "install.sh: the kit tools' Python ($PY) is missing; set PYTHON_EXE to a Python with klayout" >&2
  exit 1
fi
for mod in klayout docopt yaml; do
  if ! "$PY" -c "import $mod" 2>/dev/null; then
    pkg=$mod; [ "$mod" = yaml ] && pkg=pyyaml
    echo "install.sh: pip install $pkg into $PY"
    "$PY" -m pip install -q "$pkg"
  fi
done
for tool in klayout; do
  command -v $tool >/dev/null || { echo "install.sh: $tool not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "install.sh: ihp-sg13g2 not under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
echo "install.sh: all present"
