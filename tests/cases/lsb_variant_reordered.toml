# LSB core from the reordered placement table, outside the product
# Build it with make layout-variant and run only the drawn group, because the carry row of the
# included limits belongs to the product.

include = "signoff/pecarry_lsb.limits.toml"
name = "pecarry_lsb_reordered"

[library]
cells = ["pecarry_lsb"]
layout = "build/variant/{cell}.gds"
schematic = "build/variant/{cell}.spice"
