#!/bin/sh
# Install what ninramp needs from Debian and check the tools
set -eu

packages="tcllib rsync make patch"
pdk_root=${PDK_ROOT:-/opt/pdk}
problems=

# Debian packages
absent=
for package in $packages; do
    if ! dpkg -s "$package" 2>/dev/null | grep -q '^Status: install ok installed'; then
        absent="$absent $package"
    fi
done

if [ -n "$absent" ]; then
    if [ "$(id -u)" -eq 0 ]; then
        sudo=
    elif command -v sudo >/dev/null 2>&1; then
        sudo=sudo
    else
        echo "setup: root or sudo is needed to install$absent" >&2
        exit 1
    fi
    echo "setup: installing$absent"
    $sudo apt-get update
    $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $absent
fi

# No Python packages yet, so no venv (they will go into .venv)

# Make the xschem folder up front, because xschem runs started together
# in a HOME without it can exit 1 and leave no netlist.
if [ -n "${HOME:-}" ] && [ ! -d "$HOME/.xschem" ]; then
    mkdir -p "$HOME/.xschem" || problems="$problems HOME/.xschem"
fi

# Tool versions
check() {
    tool=$1
    pattern=$2
    shift 2

    if ! command -v "$1" >/dev/null 2>&1; then
        echo "$tool: not found"
        problems="$problems $tool"
        return 0
    fi

    if output=$(timeout 20 "$@" </dev/null 2>&1); then
        version=$(printf '%s\n' "$output" | sed -n -E "s/$pattern/\\1/p" | head -n 1)
        if [ -n "$version" ]; then
            echo "$tool: $version"
        else
            echo "$tool: no version in the output of '$*'"
            problems="$problems $tool"
        fi
    else
        status=$?
        if [ "$status" -eq 124 ]; then
            echo "$tool: '$*' timed out after 20 s"
        else
            echo "$tool: '$*' failed with exit status $status"
        fi
        problems="$problems $tool"
    fi
}

check magic '^([0-9]+\.[0-9.]+)$' magic -dnull -noconsole --version
check netgen '^Netgen ([0-9][0-9.]*).*$' netgen -batch quit
check klayout '^KLayout ([0-9][0-9.]*).*$' klayout -v
check ngspice '^[* ]*ngspice-([0-9][^ ]*).*$' ngspice -v
check xschem '^XSCHEM V([0-9][0-9.]*).*$' xschem -v
check signoff '^signoff ([0-9][^ ]*)$' signoff --version

# KLayout's Python module, which adds the EXTBlock layer to the divider's GDS
python_exe=${PYTHON_EXE:-python3}
if module=$("$python_exe" -c 'import klayout.db as db; print(db.__version__)' 2>/dev/null); then
    echo "klayout module in $python_exe: $module"
else
    echo "klayout module: '$python_exe' cannot import klayout.db (set PYTHON_EXE)"
    problems="$problems klayout-python"
fi

# The OpenVAF-reloaded build gives its version as "unknown", so the whole line is kept.
check openvaf '^(OpenVAF.*)$' openvaf --version

# Tcl and tcllib
if version=$(echo 'puts [info patchlevel]' | timeout 20 tclsh 2>&1); then
    echo "tclsh: $version"
else
    echo "tclsh: not working"
    problems="$problems tclsh"
fi

if version=$(echo 'puts [package require yaml]' | timeout 20 tclsh 2>&1); then
    echo "tcllib: yaml $version"
else
    echo "tcllib: tclsh cannot load yaml"
    problems="$problems tcllib"
fi

# Process kit
if [ -d "$pdk_root/ihp-sg13g2" ]; then
    echo "pdk: $pdk_root/ihp-sg13g2"
else
    echo "pdk: $pdk_root/ihp-sg13g2 not found"
    problems="$problems ihp-sg13g2"
fi

if [ -n "$problems" ]; then
    echo "setup: missing or failing:$problems" >&2
    exit 1
fi
echo "setup: done"
