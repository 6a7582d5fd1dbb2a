* behavioural three-state pfd for the loop bench
.subckt pfd vdd vss ref fb up upb dn dnb
bref refdiff vss v = v(ref,vss) - 0.5*v(vdd,vss)
bfb fbdiff vss v = v(fb,vss) - 0.5*v(vdd,vss)
ainputs [refdiff fbdiff] [refclock fbclock] pfd_cross
ahigh one pfd_high
aup one refclock NULL reset upq NULL pfd_dff
adn one fbclock NULL reset dnq NULL pfd_dff
areset [upq dnq] reset pfd_reset
aout [upq dnq] [upunit dnunit] pfd_dac

bup up vss v = v(vdd,vss)*v(upunit,vss)
bupb upb vss v = v(vdd,vss)*(1 - v(upunit,vss))
bdn dn vss v = v(vdd,vss)*v(dnunit,vss)
bdnb dnb vss v = v(vdd,vss)*(1 - v(dnunit,vss))

* reset path of about 150 ps, as in the inverter chain of the real pfd
.model pfd_cross adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup(load=1p)
.model pfd_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model pfd_reset d_and(rise_delay=120p fall_delay=120p input_load=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends pfd
