"""Sampled z-domain model of the aubclk loop, its fits and its jitter estimate."""
