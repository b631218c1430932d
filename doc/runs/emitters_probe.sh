#!/usr/bin/env bash
# The probe of the array's emitter-count fault on one of the eight units, run once outside CI
# (doc/bgr_benches.md): a copy of the project with tests/faults/array_emitters_one_unit.patch
# applied, its bgr netlist drawn again, and the tc bench at the three corners on it. The CI
# fault array_emitters (the single unit) runs inside signoff run; this is the weaker case that
# the plan expected the TC row might not see.
#
#   bash doc/runs/emitters_probe.sh [PATCH]     from the project's root, after make layout
set -euo pipefail
patch_file=${1:-tests/faults/array_emitters_one_unit.patch}
root=$(pwd)
copy=build/probe/$(basename "$patch_file" .patch)

rm -rf "$copy"
mkdir -p "$copy/build/spice"
rsync -a --exclude build --exclude .venv --exclude .git ./ "$copy/"
ln -s "$root/.venv" "$copy/.venv"
cp build/spice/inductor3.spice "$copy/build/spice/"
cd "$copy"
patch -p1 < "$patch_file"
.venv/bin/python -m darlock.cli schematic designs/bgr.yaml -o build
signoff sim signoff/ilfd2.toml tc --schematic
