"""The trim table that the bring-up routine writes, one code for each band."""

# centred by model.loop.common_table on the tt and ss fits of the model bench
TRIM_TABLE = [10, 11, 11, 12, 11, 14, 13, 11, 11, 13, 13, 13, 13, 13, 13, 13]
