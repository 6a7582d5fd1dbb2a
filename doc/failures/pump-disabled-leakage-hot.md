# Disabled pump moves vctrl by 3.6 mV at ff, 125 C

At ff with res and cap low, 1.71 V and 125 C, the pump bench's disabled run moved vctrl by 3.571 mV against the pump_disabled limit of 2 mV. In that run cp_en is low and the PFD toggles with fb 1 ns behind ref for three reference cycles (`signoff sim crossings/aubclk.toml pump --samples 0 -j 1 --corner ff --at temp=125 --at vdd=1.71`, schematic, netlists of commits 5f36a13 and 551ee36). The other crossings gave 0.029 to 0.042 mV.

vctrl rises smoothly from the start of the run, before the first reference edge, with no step at any PFD edge: 2.67 mV after 8 ns, then 0.32 mV over the last 10 ns. On the filter's 30 pF that points at leakage from the disabled pump at 125 C, rather than charge from its switches. The sign-off ff corner is at -40 C and does not show it.

Not fixed.
