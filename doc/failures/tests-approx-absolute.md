# Tests hidden by the absolute tolerance

pytest.approx keeps its default absolute tolerance of 1e-12 when only rel= is given, and the larger of the two wins. A comparison of 6e-13 against 3e-13 with rel=1e-3 passes, so a capacitance in farads, a time in seconds or a charge in coulombs passed at any factor. Every pytest.approx in tests/ now gives abs=0 beside its rel=.

The change exposed one wrong known answer. The net-charge test of the loop measurements built its current pulses with edges exactly on sample times, and floating-point rounding dropped one sample of the longer pulse, so the charge was 76 fC rather than the 80 fC that the test expected. The pulse edges now sit halfway between samples.
