* follower 10 mV steps at eight phases of the limit cycle, at mid-supply and mid-supply +-50 mV
* Pair k steps up at (2k + 1) / 16 of a cycle after rail_b rises and down at the same share of the
* upper level's cycle, so the eight up-steps and the eight down-steps each fall an eighth apart.
.include benches/lib/follower.inc
.include benches/lib/phased_step.inc
.param tlow=1 thigh=1 tramp=10u settle={60*tlow} hold={80*tlow}
.param shift=0 lift=0 base={vdd/2+shift+lift} size=0.01

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose shifts values -0.05 0 0.05
let index = 0
while index < 3
  let shift = shifts[index]
  alterparam shift = $&shift

  * periods at the lower and the upper level, with no step armed
  let lifted = 0
  let periods = vector(2) * 0
  while lifted < 2
    let lift = 0.01 * lifted
    alterparam lift = $&lift
    alterparam tlow = 1
    alterparam thigh = 1
    reset
.include benches/lib/probe_cycles.inc
.include benches/lib/probe_settled.inc
    let periods[lifted] = period
    let lifted = lifted + 1
  end

  * the sixteen steps at this level
  if periods[0] > 0 and periods[1] > 0
    let t_low = periods[0]
    let t_high = periods[1]
    alterparam lift = 0
    alterparam tlow = $&t_low
    alterparam thigh = $&t_high
    reset
    let t_stop = 10e-6 + 60 * t_low + 16 * 80 * t_low + 2 * t_high
    let t_step = t_low / 200
    save v(src) v(out) v(xdut.rail_b) v(ref)
    tran $&t_step $&t_stop uic
    if index = 0
      set level = m50
    end
    if index = 1
      set level = mid
    end
    if index = 2
      set level = p50
    end
    wrdata bw_phases_{$level}.data v(src) v(out) v(xdut.rail_b) v(ref)
    destroy
  end
  let index = index + 1
end
.endc
.end
