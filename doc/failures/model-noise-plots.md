# ngspice noise plots

The frozen-bias noise deck wrote each spectrum with `setplot noiseN`, counting two plots for each noise analysis. A noise analysis at a single frequency makes only the spectrum plot and no integrated-noise plot, so from the second analysis on the deck wrote the wrong plot or none. Each analysis in that deck now has one frequency and its spectrum is written right after it, while it is the current plot. Decks with a frequency sweep keep `setplot noise1` and hold one noise analysis each, or count two plots an analysis.

A noise analysis also needs an input source with an ac value, even when only the output noise is used. Without it ngspice reports "ac input not found" and aborts the analysis while the run itself ends normally, which the bench's log check catches.
