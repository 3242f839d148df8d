#!/bin/sh
# ----------------------------------------------------------------------------
# match.sh    Draw, extract and match the isolated-well NMOS
# ----------------------------------------------------------------------------
# Run from the project's root; everything is written to the build folder
# given as the argument (default build/isonmos).

set -eu

source_dir=$(cd "$(dirname "$0")" && pwd)
build=${1:-build/isonmos}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
export PDK_ROOT

for tool in magic netgen; do
    command -v $tool >/dev/null || { echo "match.sh: $tool not found" >&2; exit 1; }
done
mkdir -p "$build"
cd "$build"

# draw and extract
# The LVS netlist has no capacitors; isonmos.spice keeps them for simulation.
cat > extract.tcl <<TCL
source $source_dir/isonmos.tcl
save isonmos
gds write isonmos.gds
extract do local
extract all
ext2spice lvs
ext2spice -o isonmos_lvs.spice
ext2spice cthresh 0
ext2spice -o isonmos.spice
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$kit/magic/ihp-sg13g2.magicrc" extract.tcl > magic.log 2>&1 \
    || { echo "match.sh: magic failed, see $build/magic.log" >&2; exit 1; }
[ -s isonmos_lvs.spice ] || { echo "match.sh: no extracted netlist, see $build/magic.log" >&2; exit 1; }

# match
netgen -batch lvs "isonmos_lvs.spice isonmos" "$source_dir/isonmos.spice isonmos" \
    "$kit/netgen/ihp-sg13g2_setup.tcl" netgen.out > netgen.log 2>&1 \
    || { echo "match.sh: netgen failed, see $build/netgen.log" >&2; exit 1; }
grep "^X" isonmos_lvs.spice
if grep -q "Circuits match uniquely" netgen.out; then
    echo "isonmos: circuits match uniquely"
else
    echo "isonmos: no match, see $build/netgen.out" >&2
    exit 1
fi
