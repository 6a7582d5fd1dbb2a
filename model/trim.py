"""The trim table that the bring-up routine writes, one code for each band."""

# model.loop.common_table over the tt, ss and ff fits of the model bench (signoff sim signoff/aubclk.toml
# model, schematic, commit fd0069c), kept as tests/cases/loop_params_*.json; the bench applies each
# corner's own fitted table and prints this one beside it
TRIM_TABLE = [7, 8, 12, 12, 14, 14, 15, 14, 15, 15, 15, 15, 15, 15, 15, 15]
