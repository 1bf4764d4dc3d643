* follower input range, 0.1 to 0.9 vdd
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold=1 first=0.5
.param hold1={150*tcyc} hold2={150*tcyc} hold3={150*tcyc} hold4={150*tcyc} hold5={150*tcyc}
+ hold6={150*tcyc} hold7={150*tcyc} hold8={150*tcyc} hold9={150*tcyc}
.param t0={tramp+hold} t1={t0+hold1} t2={t1+hold2} t3={t2+hold3} t4={t3+hold4} t5={t4+hold5}
+ t6={t5+hold6} t7={t6+hold7} t8={t7+hold8} t9={t8+hold9}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* start-up at first, then nine levels upward with 1 us edges
vin src 0 pwl(0 0 {tramp} {first*vdd} {t0} {first*vdd}
+ {t0+1u} {0.1*vdd} {t1} {0.1*vdd} {t1+1u} {0.2*vdd} {t2} {0.2*vdd} {t2+1u} {0.3*vdd}
+ {t3} {0.3*vdd} {t3+1u} {0.4*vdd} {t4} {0.4*vdd} {t4+1u} {0.5*vdd} {t5} {0.5*vdd} {t5+1u} {0.6*vdd}
+ {t6} {0.6*vdd} {t6+1u} {0.7*vdd} {t7} {0.7*vdd} {t7+1u} {0.8*vdd} {t8} {0.8*vdd} {t8+1u} {0.9*vdd}
+ {t9} {0.9*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  * own limit cycle of each level
  * The cycle slows some fourfold from mid-supply to 0.9 vdd at tt and twelvefold at ss, 0 C,
  * so each level is held for 150 of its own cycles, as a start-up at that level gives them:
  * the mean of cycles 56 to 64, once the output has arrived. The probe grows fourfold until it
  * holds them; a level whose cycle stops keeps the longest probe as its hold. No level is held
  * for less than 150 cycles of the start-up at mid-supply.
  let own = vector(9) * 0
  let k = 0
  foreach share 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
    alterparam first = $share
    reset
    let t_probe = 10e-6 + 70 * period
    let tries = 0
    while tries < 4
      let t_probe_step = t_probe / 10000
      tran $&t_probe_step $&t_probe uic
      let edge_a = 0
      let edge_b = 0
      meas tran edge_a when v(xdut.rail_b)=v(ref) rise=56 td=10u
      meas tran edge_b when v(xdut.rail_b)=v(ref) rise=64 td=10u
      if edge_b > edge_a
        let own[k] = (edge_b - edge_a) / 8
        let tries = 4
      else
        let own[k] = t_probe / 150
        let t_probe = t_probe * 4
        let tries = tries + 1
      end
      destroy
    end
    let k = k + 1
  end
  let t_step = vecmin(own) / 200
  if period < vecmin(own)
    let t_step = period / 200
  end
  let k = 0
  while k < 9
    if own[k] < period
      let own[k] = period
    end
    let k = k + 1
  end

  * staircase from a start-up at mid-supply
  alterparam first = 0.5
  let h = 150 * period
  alterparam hold = $&h
  let h = 150 * own[0]
  alterparam hold1 = $&h
  let h = 150 * own[1]
  alterparam hold2 = $&h
  let h = 150 * own[2]
  alterparam hold3 = $&h
  let h = 150 * own[3]
  alterparam hold4 = $&h
  let h = 150 * own[4]
  alterparam hold5 = $&h
  let h = 150 * own[5]
  alterparam hold6 = $&h
  let h = 150 * own[6]
  alterparam hold7 = $&h
  let h = 150 * own[7]
  alterparam hold8 = $&h
  let h = 150 * own[8]
  alterparam hold9 = $&h
  reset
  let t_stop = 10e-6 + 150 * (period + 9 * mean(own))
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata range.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
