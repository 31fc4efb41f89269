* behavioural bridges
.model beh_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.1p fall_delay=0.1p)
.model beh_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=6p t_fall=6p)
.model beh_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p ic=0 rise_delay=1p fall_delay=1p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)
.model beh_and d_and(rise_delay=1p fall_delay=1p)
.model beh_or d_or(rise_delay=1p fall_delay=1p)
.model beh_latch d_dlatch(data_delay=3p enable_delay=3p set_delay=3p reset_delay=3p ic=0 rise_delay=1p fall_delay=1p)
