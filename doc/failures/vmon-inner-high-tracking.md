# Inner window: high side does not track vmon

vnear was first drawn with its ladder taps exactly 0.1 V inside those of vmon. The window bench at tt then put vnear_low 98 mV above vlow but vnear_high only 69 mV below vhigh. vmon's high comparator then tripped 33 mV below its own tap at tt, while the same comparator in vnear, 0.1 V lower in common mode, tripped 3 mV below its tap. The top resistor of the vnear ladder was lengthened and the middle one shortened by the same amount until the high trip sat about 100 mV below vhigh at tt.

The offset of vmon's high comparator moved with the corner (+4 mV at ss, -66 mV at ff), and vnear's stays within a few millivolts of its tap, so the high separation spread far more than the low one. With the final ladder and mirror it was 98 mV at tt, 121 mV at ss and 83 mV at ff (window bench). The cause was in vmon. Its pfet mirror diode took about 1.1 V, so the drains of the nfet pair sat 25 to 100 mV above the tail while the gates were near 1.4 V, and the pair ran in triode, where the trip depends on the load rather than on the tap.

A smaller mirror load in vnear (w=1 l=2 in place of w=2 l=1) put vnear's pair in the same triode state, and its offset then followed vmon's to within 14 mV over the corners. With that load the trip hardly followed the ladder, though: a tap raised by 71 mV moved the trip by 13 mV, and after the retune the high separation spread from 137 to 158 mV. That load was dropped. The fix that removes the spread is a mirror in vmon's high comparator that leaves its pair in saturation.

vmon's high comparator now has an lvt pfet mirror and a gain stage matched to it, and trips within 1 mV of its tap at every corner from -40 to 125 C (design failure note, vmon: high comparator does not trip at ff and 125 C). Its top resistor went back to the length of the bottom one, so vhigh sits at 1.449, 1.377 and 1.522 V at tt, ss and ff. With vnear's ladder still lengthened by the 30 mV of vmon's old offset the high separation was 117, 103 and 135 mV at tt, ss and ff. vnear's top resistor was then shortened from 89.2 to 85.8 um and its middle one lengthened from 175.3 to 178.7 um, which raises its high tap by 17 mV at tt. Its trip followed by 13 mV at tt, 16 mV at ss and 10 mV at ff, and the high separation is now 105, 87 and 125 mV (window bench, `signoff sim signoff/aubclk.toml window --corner CORNER`). vnear's own high comparator is still the nfet pair under a plain pfet mirror, so its trip moves by 37 mV at tt and 48 mV at ss between -40 and 125 C (drift bench).
