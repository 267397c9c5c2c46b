include = "tests/cases/common.toml"

[library]
cells = ["ldo_bias", "ldo_core", "ldo_pass_main", "ldo_divider"]
schematic = ["tests/cases/rebump.spice", "tests/cases/parts.spice", "tests/cases/divider.spice"]
