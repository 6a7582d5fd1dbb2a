* behavioural divide by 2 for the loop bench
.subckt div_tspc vdd vss clk out
bclock clockdiff vss v = v(clk,vss) - 0.5*v(vdd,vss)
aclock [clockdiff] [clock] tspc_cross
ahigh one tspc_high
adiv one clock NULL NULL q NULL tspc_tff
aout [q] [outunit] tspc_dac
bout out vss v = v(vdd,vss)*v(outunit,vss)
.model tspc_cross adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model tspc_high d_pullup(load=1p)
.model tspc_tff d_tff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p)
.model tspc_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends div_tspc
