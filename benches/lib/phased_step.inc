* input steps locked to the limit cycle
* The source src holds base, ramped with the supply, and steps up by size and back eight times:
* pair k up at (2k + 1) / 16 of tlow after rail_b rises, first after settle and then every 2 hold,
* and down at the same share of thigh, a hold later. So the eight up-steps fall an eighth of the
* lower level's cycle apart, and the down-steps an eighth of the upper level's. The deck sets the
* params tlow, thigh, tramp, settle, hold, base and size.
.model rail_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model step_bridge dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)
.model rail_flop d_dff

* one pair: out steps from 0 to 1 V and back with 1 us edges, up at the first rising edge of rail
* after up_at, late by rise, and down at the first after down_at, late by fall; the bridges load
* rail with nothing
.subckt phased_step rail out rise=1u fall=1u up_at=1 down_at=2
varm arm 0 pwl(0 0 {up_at} 0 {up_at+1n} 1 {down_at} 1 {down_at+1n} 0)
abridge [rail arm] [clock armed] rail_bridge
aflop armed clock NULL NULL held held_b rail_flop
adelay held late phase_delay
.model phase_delay d_buffer(rise_delay={rise} fall_delay={fall})
aout [late] [out] step_bridge
.ends

* eight pairs of steps
xpair0 xdut.rail_b pair0 phased_step rise={tlow/16} fall={thigh/16} up_at={tramp+settle} down_at={tramp+settle+hold}
xpair1 xdut.rail_b pair1 phased_step rise={3*tlow/16} fall={3*thigh/16} up_at={tramp+settle+2*hold} down_at={tramp+settle+3*hold}
xpair2 xdut.rail_b pair2 phased_step rise={5*tlow/16} fall={5*thigh/16} up_at={tramp+settle+4*hold} down_at={tramp+settle+5*hold}
xpair3 xdut.rail_b pair3 phased_step rise={7*tlow/16} fall={7*thigh/16} up_at={tramp+settle+6*hold} down_at={tramp+settle+7*hold}
xpair4 xdut.rail_b pair4 phased_step rise={9*tlow/16} fall={9*thigh/16} up_at={tramp+settle+8*hold} down_at={tramp+settle+9*hold}
xpair5 xdut.rail_b pair5 phased_step rise={11*tlow/16} fall={11*thigh/16} up_at={tramp+settle+10*hold} down_at={tramp+settle+11*hold}
xpair6 xdut.rail_b pair6 phased_step rise={13*tlow/16} fall={13*thigh/16} up_at={tramp+settle+12*hold} down_at={tramp+settle+13*hold}
xpair7 xdut.rail_b pair7 phased_step rise={15*tlow/16} fall={15*thigh/16} up_at={tramp+settle+14*hold} down_at={tramp+settle+15*hold}

* input: the level, ramped with the supply, plus the steps
vbase level 0 pwl(0 0 {tramp} {base})
bin src 0 v = v(level) + {size} * (v(pair0) + v(pair1) + v(pair2) + v(pair3) + v(pair4) + v(pair5) + v(pair6) + v(pair7))
