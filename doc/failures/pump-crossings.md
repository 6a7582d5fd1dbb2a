# Pump rows missed at the crossing corners

The pump bench passes at tt, ss and ff but misses rows at two crossings. At ss, 1.71 V and -40 C (`signoff sim crossings/aubclk.toml pump --corner ss --at temp=-40`) the PFD overlap is 266 ps against at most 250 ps, the static offset 21.7 ps against 10 ps and the hold error 10.21 mV against 10 mV. At ff, 1.71 V and 125 C (`--corner ff --at temp=125 --at vdd=1.71`) the up and down currents differ by 5.77 % at the low vctrl level against 3 %, and the disabled pump moves vctrl by 3.08 mV against 2 mV. The causes are not traced yet, and nothing is fixed.
