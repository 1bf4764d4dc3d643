* input step locked to the limit cycle
* Each instance's output steps from 0 to 1 V and back with 1 us edges: up at the first rising edge
* of rail after up_at, late by rise, and down at the first rising edge after down_at, late by fall.
* The bench scales and sums the outputs into its input source; the bridges load rail with nothing.
.model rail_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model step_bridge dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)
.model rail_flop d_dff

.subckt phased_step rail out rise=1u fall=1u up_at=1 down_at=2
varm arm 0 pwl(0 0 {up_at} 0 {up_at+1n} 1 {down_at} 1 {down_at+1n} 0)
abridge [rail arm] [clock armed] rail_bridge
aflop armed clock NULL NULL held held_b rail_flop
adelay held late phase_delay
.model phase_delay d_buffer(rise_delay={rise} fall_delay={fall})
aout [late] [out] step_bridge
.ends
