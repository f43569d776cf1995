#!/bin/bash
# ============================================================================
# build.sh  PSP103 OSDI with Newton step limiting
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-$here/../../build/psp103_limit}
source_dir="$PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103"

rm -rf "$out"
mkdir -p "$out"
cp -r "$source_dir" "$out/psp103"
patch -d "$out/psp103" -p1 < "$here/psp103_limit.patch"

# the kit's own binary is built for a generic target too
openvaf-r -D__NGSPICE__ --target_cpu generic -o "$out/psp103_limit.osdi" "$out/psp103/psp103.va"
