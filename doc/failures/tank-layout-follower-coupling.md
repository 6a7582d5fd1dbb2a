# Varactor well bias in the first drawn tank

## Symptom
On the first drawn tank that started at every corner, the osc bench at tt withheld its frequency figures: the varactor well node vb sat up to 12.4 mV off its operating point in 31 of its 112 measuring windows, against a bound of 10 mV, and always on the side of the vctrl step before the window. The schematic stayed within 6.1 mV.

## Cause
vb is held by the source follower xmbf, whose gate vbg sits behind a 46 kohm divider and xcbg's 0.2 pF. The routing channels laid each net's track in the order the terminals came, so vbg's track lay next to vb's, and the risers, sorted by name, put vbg beside vb for some 200 um. Magic gave the pair 32 fF, about 14 % of vbg's capacitance. Each vctrl step that the varactor junctions put on vb then reached the follower's own gate, which let go of it only with vbg's 9 ns time constant, and vb trailed the step by the same share.

## Fix
The layout keeps each filtered node at the far end of its channel and of the riser field from the nets that drive it: vbg from vb, vsh and vpf from vr, vml from vmid, and each filter node from its replicas. vb to vbg is now under 1 fF, and the osc bench at tt settles in every window (largest offset 6.9 mV, on vr).
