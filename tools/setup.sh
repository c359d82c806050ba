#!/bin/sh
# ---------------------------------------------------------------------------
# setup.sh   tools and Python packages the project uses
# ---------------------------------------------------------------------------
set -eu

# system tools
missing=""
command -v make >/dev/null 2>&1 || missing="$missing make"
command -v ngspice >/dev/null 2>&1 || missing="$missing ngspice"
command -v python3 >/dev/null 2>&1 || missing="$missing python3 python3-pip"
if [ -n "$missing" ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y $missing
fi

# Python packages
if ! python3 -c "import numpy, scipy, pytest, gdstk, matplotlib" >/dev/null 2>&1; then
    python3 -m pip install --no-cache-dir --quiet numpy scipy pytest gdstk matplotlib \
        || python3 -m pip install --no-cache-dir --quiet --break-system-packages numpy scipy pytest gdstk matplotlib
fi

# The sign-off command is installed with the machine, never from a registry.
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: signoff is not on PATH; the project cannot be signed off without it" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: the ihp-sg13g2 kit is not under \$PDK_ROOT" >&2
    exit 1
fi
