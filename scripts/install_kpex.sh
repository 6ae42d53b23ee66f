#!/usr/bin/env bash
# Install klayout-pex (the `kpex` command) into its own venv.
#
# usage: bash scripts/install_kpex.sh <venv_dir>
#
# klayout-pex does not install on Python 3.11 (the project venv's), so it gets a
# venv of the machine's pyenv Python 3.12 (override with KPEX_PYTHON=...).
# The version is pinned so extracted netlists do not change under us.
set -euo pipefail

VENV_DIR="${1:?usage: install_kpex.sh <venv_dir>}"
KPEX_PYTHON="${KPEX_PYTHON:-/root/.pyenv/versions/3.12.1/bin/python}"
KPEX_VERSION="${KPEX_VERSION:-0.6.12}"

if [[ ! -x "$KPEX_PYTHON" ]]; then
    echo "install_kpex: Python 3.12 not found at $KPEX_PYTHON (set KPEX_PYTHON)" >&2
    exit 2
fi
ver="$("$KPEX_PYTHON" -c 'import sys; print("%d.%d" % sys.version_info[:2])')"
case "$ver" in
    3.12|3.13) ;;
    *) echo "install_kpex: $KPEX_PYTHON is Python $ver; klayout-pex needs >= 3.12" >&2; exit 2 ;;
esac

if [[ ! -x "$VENV_DIR/bin/python" ]]; then
    "$KPEX_PYTHON" -m venv "$VENV_DIR"
fi
"$VENV_DIR/bin/python" -m pip install -q --upgrade pip
"$VENV_DIR/bin/python" -m pip install -q "klayout-pex==$KPEX_VERSION"

if ! "$VENV_DIR/bin/kpex" --help >/dev/null 2>&1; then
    echo "install_kpex: $VENV_DIR/bin/kpex does not run after install" >&2
    exit 1
fi
echo "install_kpex: $("$VENV_DIR/bin/kpex" --version 2>/dev/null || echo klayout-pex $KPEX_VERSION) in $VENV_DIR"
