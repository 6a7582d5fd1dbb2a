# Lock offset taken from an unsettled start

The first pump bench run at ff gave a lock offset of -14.6 ps at vctrl = 0.35 V from 9.5 fC of net charge in the second cycle, while the same deck run for seven cycles settled to 0.1 to 0.7 fC a cycle from the fourth on. ngspice's operating point put the PFD in a state with both outputs on. With both sources on both switches, the dump buffer was pulled to 0.95 V, and its 45 uA tail needs about 15 ns to slew the dump node back to vctrl, so the second cycle, where the charge is measured, still carried 9.5 fC of that recovery.

The bench now starts every deck that holds the PFD and the pump from the state they hold between pulses (both PFD outputs off and the dump node at vctrl, set by .ic). The second cycle then agrees with the fifth within 0.3 fC at ff. In the transient the PFD leaves that state at its first reset, well before the dump node has recovered.
