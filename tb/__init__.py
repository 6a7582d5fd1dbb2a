"""Testbenches of the aubclk control logic, closed around the z-domain loop model."""
