# Dump node railed by the buffer current

In the same tt operating point the dump node sat at 0.26 V and later at 0.76 V instead of following vctrl at 0.9 V. The unity-gain buffer had 11 uA tails and could not carry the difference of the up and down currents, which flows through it while both are steered to the dump node.

The buffer tails are now 45 uA each, with wide input pairs in weak inversion (gm/id near 18), and the mismatch fix above brought the difference down to a few microamps. The dump node now settles at 0.894 V with vctrl at 0.9 V at tt.
