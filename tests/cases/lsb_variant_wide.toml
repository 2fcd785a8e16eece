# LSB core from the wide placement table, outside the product
# Build it with make layout-variant VARIANT_TABLE=tests/cases/lsb_placement_wide.txt and run only
# the drawn group, because the carry row of the included limits belongs to the product.

include = "signoff/pecarry_lsb.limits.toml"
name = "pecarry_lsb_wide"

[library]
cells = ["pecarry_lsb"]
layout = "build/variant/{cell}.gds"
schematic = "tests/cases/{cell}_wide.spice"
