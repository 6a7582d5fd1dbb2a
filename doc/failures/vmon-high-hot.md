# vmon: high comparator does not trip at ff and 125 C

The drift bench (`signoff sim bench/drift.toml drift --corner CORNER`, schematic) sweeps vctrl from 0 V to vdd at -40 C and at 125 C, with the process, supply, res and cap of each corner, and loads vmon and vnear as the window bench does. vhigh never rises at ff and 125 C (1.89 V, res and cap low): it stays at 0 V over the whole sweep, while vlow, vnear_low and vnear_high trip at 0.3735, 0.4755 and 1.426 V. At ff and -40 C vhigh trips at 1.471 V.

The high trip also climbs with temperature at the other corners. It sits at 1.376 V at -40 C and 1.536 V at 125 C at tt, and at 1.284 V and 1.395 V at ss, against a target of vdd - 0.35 V. At ff and 125 C a loop that runs out of reach at the top is therefore flagged only by its count drift, and the drift bench gives no figure at ff because the window has no upper edge there.

The comparator is the one described in "Inner window: high side does not track vmon", whose nfet pair runs in triode under a pfet mirror diode of about 1.1 V, so that its trip follows the load rather than the tap. Whether that state also stops it at ff and 125 C has not been checked. Not fixed.
