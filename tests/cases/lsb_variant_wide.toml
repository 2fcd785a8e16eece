# LSB core from the wide placement table, outside the product
# Build it with make layout-variant VARIANT_TABLE=tests/cases/lsb_placement_wide.txt
# VARIANT_CAPS=tests/cases/lsb_placement_wide.caps.spice and run only
# the drawn group, because the carry row of the included limits belongs to the product.

include = "signoff/pecarry_lsb.limits.toml"
name = "pecarry_lsb_wide"

[library]
cells = ["pecarry_lsb"]
layout = "build/variant/{cell}.gds"
schematic = "build/variant/{cell}.spice"
