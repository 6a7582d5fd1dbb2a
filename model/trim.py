"""The trim table that the bring-up routine writes, one code for each band."""

TRIM_TABLE = [8] * 16
