# Half-rate timing on ref and fb from the ref2 and fb2 dividers

The ref2 and fb2 dividers (div_tspc) hang on the pfd's inputs, and each loads its clock net differently in its two states. Successive reference edges at the pfd therefore come 5.7 ps apart in alternate periods (7998.5 and 7992.8 ps at tt in the loop bench's transistor run), and the feedback edges alternate by about 4.8 ps for the same reason (the divider parent alone, driven by a 4 GHz sine at tt: 8002.4 and 7997.6 ps, from either start state).

Whether the two alternations cancel at the pfd depends on the power-up phase of fb2 against ref2. The loop bench's transistor run at tt from two divider start states (`signoff sim bench/full_loop.toml states --corner tt`) showed it. With the whole-loop bench's own presets the ten cycles run smooth, and with div_cml and the fb2 stage flipped the error steps alternate by about 5 ps (leading run: 69.6 62.4 62.6 50.2 48.6 36.5 36.6 26.9 29.5 22.0 26.4 ps against 69.4 67.5 62.7 55.0 48.0 40.6 35.3 30.4 27.7 25.1 24.3 ps). Count, correction and the first error agree in both states.

The alternation puts a component at half the reference rate on the pump charge, about ±1.7 fC a period at tt from the pump curve's slope of 670 uA. Through about 1.1 pF on vctrl at 62.5 MHz and 205 MHz/V this is a sideband near -56 dBc at ±62.5 MHz from the carrier (estimate, not simulated), inside the -40 dBc of the reference spur row but not checked by it. A buffer between each pfd input and its divider, or the dividers clocked from the pfd's own input inverters, could reduce it and was not tried. It is not fixed.
