#!/bin/sh
# ----------------------------------------------------------------------------
# setup.sh    Installs the Debian packages that the Makefile uses
# ----------------------------------------------------------------------------
# Each package is installed only when its module or command is missing, so a
# prepared machine runs nothing here. The EDA tools and the kit come with the
# machine image and are only checked.

set -eu

python=${PYTHON:-/usr/bin/python3}
missing=""

# Debian packages
command -v "$python" >/dev/null 2>&1 || missing="$missing python3"
for pair in numpy:python3-numpy matplotlib:python3-matplotlib pytest:python3-pytest \
            klayout.db:klayout; do
    module=${pair%%:*}
    package=${pair#*:}
    "$python" -c "import $module" >/dev/null 2>&1 || missing="$missing $package"
done
[ -x /usr/bin/time ] || missing="$missing time"

if [ -n "$missing" ]; then
    if [ "$(id -u)" -eq 0 ]; then
        sudo=""
    elif command -v sudo >/dev/null 2>&1; then
        sudo=sudo
    else
        echo "setup: missing$missing, and no root or sudo to install them" >&2
        exit 1
    fi
    echo "setup: installing$missing"
    export DEBIAN_FRONTEND=noninteractive
    $sudo apt-get update -qq
    # shellcheck disable=SC2086
    $sudo apt-get install -y -qq $missing >/dev/null
fi

# machine image
for tool in ngspice xschem iverilog vvp magic netgen signoff yosys openroad klayout verilator; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: missing tool: $tool" >&2; exit 1; }
done
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "setup: missing ORFS: $FLOW_HOME" >&2; exit 1; }
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: missing kit: $PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
mkdir -p "${HOME:?setup: HOME is not set}/.xschem"
