* behavioural divide by 32 and 64 for the loop bench
.subckt divider vdd vss en inp inn fb fb2
bdiff diff vss v = v(inp,vss) - v(inn,vss)
aclock [diff] [clock] zero_cross
ahigh one divider_high
adiv2 one clock NULL NULL q1 NULL divider_tff
adiv4 one q1 NULL NULL q2 NULL divider_tff
adiv8 one q2 NULL NULL q3 NULL divider_tff
adiv16 one q3 NULL NULL q4 NULL divider_tff
adiv32 one q4 NULL NULL q5 NULL divider_tff
adiv64 one q5 NULL NULL q6 NULL divider_tff
aout [q5 q6] [fbunit fb2unit] divider_dac

* scale to the corner supply and gate by en
bfb fb vss v = v(vdd,vss)*v(fbunit,vss)*(v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)
bfb2 fb2 vss v = v(vdd,vss)*v(fb2unit,vss)*(v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* xspice parts default to 1 ns of delay, so every delay is set
* the stages start high so that fb first rises 32 input cycles after the start, leaving room for the reference
.model zero_cross adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divider_high d_pullup(load=1p)
.model divider_tff d_tff(clk_delay=40p set_delay=40p reset_delay=40p ic=1 rise_delay=1p fall_delay=1p)
.model divider_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends divider
