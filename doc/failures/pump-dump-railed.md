# Dump node railed by the buffer current

In the same tt operating point the dump node sat at 0.26 V and later at 0.76 V instead of following vctrl at 0.9 V. The unity-gain buffer had 11 uA tails and could not carry the difference of the up and down currents, which flows through it while both are steered to the dump node.

The buffer tails were raised to 45 uA each, with wide input pairs in weak inversion, which held the dump node at vdd/2 but not near the rails. At ss the dump node stood 90 mV above vctrl at 0.35 V and 208 mV below it at 1.45 V, because the load of the nfet pair (pfet_01v8, about 1.1 V of gate drive at 22 uA) pushed the input devices into triode at the top, and the pfet pair was cut off there.

The nfet pair's load mirror and the pfet input pair are now pfet_01v8_lvt. In DC runs of the pump at trim code 8 with both sources steered to the dump node, dump minus vctrl is +22 mV, -2 mV and -13 mV at 0.35 V, 0.9 V and 1.45 V at tt, and +33 mV, -4 mV and -11 mV at 0.35 V, 0.855 V and 1.36 V at ss. What remains is the servoed mismatch current through the buffer's output resistance. It is not fixed further, and the charge it shares each cycle is part of the lock offset that the pump bench measures.
