#!/bin/sh
# Drawn block GDS

set -e
cd "$(dirname "$0")/.."
: "${KLAYOUT_PATH:=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout}"

# Stop on a missing kit, which KLayout would report only as a missing PCell
if [ ! -d "$KLAYOUT_PATH" ]; then
    echo "layout/build.sh: no ihp-sg13g2 KLayout set-up at $KLAYOUT_PATH (set PDK_ROOT)" >&2
    exit 1
fi
export KLAYOUT_PATH
mkdir -p build/gds

# Run each block's script, and the top last
# The kit's PCell library writes fixed files under /tmp when KLayout starts, so every run,
# in this checkout or in a copy, takes the same lock.
for script in $(ls layout/*.py | grep -v hibtherm_analog) layout/hibtherm_analog.py; do
    case $script in
        layout/kit.py | layout/snapshot.py) continue ;;
    esac
    gds="build/gds/$(basename "$script" .py).gds"
    rm -f "$gds"
    echo "drawing $script"
    flock /tmp/hibtherm-klayout.lock klayout -zz -r "$script"
    if [ ! -s "$gds" ]; then
        echo "$script wrote no $gds" >&2
        exit 1
    fi
done
