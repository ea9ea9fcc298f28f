#!/usr/bin/env bash
# Miller fault build on Magic's extraction
set -euo pipefail

config=signoff/integrator1.toml
patch_file=tests/faults/miller_shorted.patch

# Refuse an unpatched tree, because the configuration is rewritten in place
if ! patch -p1 --dry-run --reverse --force --silent -i "$patch_file" > /dev/null 2>&1; then
    echo "miller_shorted_build: $patch_file is not applied here; run this only in signoff's copy of the project" >&2
    exit 1
fi

# Point soa_array at Magic's netlist of the patched layout
if ! grep -q '^merged = ' "$config"; then
    echo "miller_shorted_build: $config has no merged entry under [vars]" >&2
    exit 1
fi
sed -i 's|^merged = .*|merged = ""|' "$config"
rm -f build/merged/soa_array.spice
echo "miller_shorted_build: soa_array is simulated on Magic's extraction"

# Rebuild the patched cells
"${PYTHON:-python3}" -m tidal_prims.cli build --out build
