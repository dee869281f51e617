* Behavioural tri-state PFD, same ports as the transistor block
.subckt pfd vdd vss ref div up dn
Aadc [ref div] [ref_d div_d] threshold
Apull one high
Aup one ref_d null reset up_d up_b flop
Adn one div_d null reset dn_d dn_b flop
Areset [up_d dn_d] reset reset_gate
Adac [up_d dn_d] [up dn] level
.model threshold adc_bridge(in_low=0.34 in_high=0.36)
.model high d_pullup
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model reset_gate d_and(rise_delay=50p fall_delay=5p)
.model level dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.ends pfd
