# PFD reset delay of 0.85 ns

The PFD's reset chain is four inverters at l = 0.5. With the reference 0.3 ns ahead of the feedback at tt the dn pulse lasts 0.851 ns and the up pulse 1.137 ns, so both sources conduct for about 0.85 ns of every cycle instead of the planned 150 ps. Offset and spur per percent of up and down mismatch are about 5.7 times the plan's, and so is the pump noise power. An earlier version of this note recorded a fix to four minimum-length inverters that never reached spice/pfd.sp.

That fix was made later together with the pump revision described in pump-revision-withdrawn.md. It gave an overlap of 195, 235 and 164 ps at tt, ss and ff in the pump bench, but the loop's settling run with the revised PFD and pump went into a limit cycle, so the revision was withdrawn and spice/pfd.sp holds the l = 0.5 chain. The overlap stays open on signoff/pending.
