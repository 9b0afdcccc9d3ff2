#!/usr/bin/env bash
# Install the tools that the checks use
set -euo pipefail

# Pick the Debian packages that are missing
packages=()
command -v make >/dev/null || packages+=(make)
command -v iverilog >/dev/null || packages+=(iverilog)
command -v ngspice >/dev/null || packages+=(ngspice)
command -v python3 >/dev/null || packages+=(python3 python3-pip)
[ -x /usr/bin/time ] || packages+=(time)
if [ ${#packages[@]} -gt 0 ]; then
    echo "setup: installing ${packages[*]} from Debian"
    sudo_cmd=""
    [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
    $sudo_cmd apt-get update -q
    $sudo_cmd env DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}"
else
    echo "setup: make, iverilog, ngspice, python3 and time are present"
fi

# Install the Python packages that the measurement code, the model, their tests and the plots import
for module in numpy pytest matplotlib; do
    if python3 -c "import $module" 2>/dev/null; then
        echo "setup: python module $module is present"
    else
        echo "setup: installing python module $module"
        python3 -m pip install --quiet "$module"
    fi
done

# Install the klayout module that draws the OTA layout
layout_python=${PYTHON_EXE:-python3}
if "$layout_python" -c "import klayout.db, klayout.lay" 2>/dev/null; then
    echo "setup: python module klayout is present for $layout_python"
else
    echo "setup: installing python module klayout for $layout_python"
    "$layout_python" -m pip install --quiet klayout
fi

# Check the sign-off command, which the project uses but does not ship
if ! command -v signoff >/dev/null; then
    echo "setup: the signoff command is not installed; it is needed for make check" >&2
    exit 1
fi
echo "setup: signoff is $(command -v signoff)"
