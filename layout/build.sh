#!/bin/sh
# Build build/layout/lna_feedback.gds from the block's netlist
set -eu

PDK=ihp-sg13g2
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK PDK_ROOT

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

netlist=${LAYOUT_NETLIST:-build/netlist/lna_feedback.spice}
if [ ! -r "$netlist" ]; then
    echo "layout/build.sh: $netlist: netlist not found" >&2
    exit 1
fi
kit=$PDK_ROOT/$PDK/libs.tech
for tool in klayout magic; do
    command -v $tool >/dev/null || { echo "layout/build.sh: $tool not found" >&2; exit 1; }
done

mkdir -p build/layout
work=$(mktemp -d build/layout/work.XXXXXX)
trap 'rm -rf "$work"' EXIT

# The kit's PCell library writes each preprocessed module to the temporary
# folder and deletes it after loading, under a fixed name, so two KLayout runs
# sharing /tmp delete each other's files ("No such file or directory:
# '/tmp/via_stack_code_pre.py'"). Each build gets its own.
TMPDIR=$root/$work/tmp
mkdir -p "$TMPDIR"
export TMPDIR

# npn13G2 cells
KLAYOUT_PATH=$kit/klayout klayout -zz -rd nx="1 2 3 4 5 6 7 8 9 10" -rd out="$work" \
    -r layout/devices.py > "$work/devices.log" 2>&1 || {
    cat "$work/devices.log" >&2
    echo "layout/build.sh: npn13G2 cells failed" >&2
    exit 1
}

# Magic draws and streams the block
LAYOUT_NETLIST=$netlist LAYOUT_CELLS=$work LAYOUT_GDS=$work/magic.gds \
    magic -dnull -noconsole -rcfile "$kit/magic/ihp-sg13g2.magicrc" \
    layout/lna_feedback.tcl < /dev/null > build/layout/magic.log 2>&1 || {
    grep -i "error\|lna_feedback.tcl" build/layout/magic.log >&2 || true
    echo "layout/build.sh: Magic failed, see build/layout/magic.log" >&2
    exit 1
}
if [ ! -s "$work/magic.gds" ]; then
    echo "layout/build.sh: Magic wrote no GDS, see build/layout/magic.log" >&2
    exit 1
fi

# Resistor markers
klayout -zz -rd input="$work/magic.gds" -rd output="$work/lna_feedback.gds" \
    -r layout/postfix.py

if [ ! -s "$work/magic.lef" ]; then
    echo "layout/build.sh: Magic wrote no LEF, see build/layout/magic.log" >&2
    exit 1
fi
mv "$work/magic.lef" build/layout/lna_feedback.lef
mv "$work/lna_feedback.gds" build/layout/lna_feedback.gds
echo "layout/build.sh: wrote build/layout/lna_feedback.gds and .lef"
