"""The trim table that the bring-up routine writes, one code for each band."""

# model.loop.common_table over the tt and ss fits of the model bench with the class-C tank; the bench
# applies each corner's own fitted table and only prints this one beside it until the tank settles
TRIM_TABLE = [8, 5, 5, 15, 15, 15, 15, 15, 15, 15, 15, 15, 15, 15, 15, 15]
