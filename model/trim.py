"""The trim table that the bring-up routine writes, one code for each band."""

# model.loop.common_table over the tt, ss and ff fits of the model bench (signoff sim signoff/aubclk.toml
# model, schematic); the bench applies each corner's own fitted table and prints this one beside it
TRIM_TABLE = [9, 9, 10, 11, 10, 13, 11, 13, 12, 14, 13, 11, 9, 9, 10, 10]
