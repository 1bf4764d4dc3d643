* restore_inv trip points
.include cells/restore_inv.spice
.include cells/cm_lut.spice
.include cells/out_driver.spice
.param tramp=10u tri=32m
.csparam t_ramp={tramp}
.csparam t_peak={tramp+tri}
.csparam t_stop={tramp+2*tri}
.csparam t_max={tri/10000}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* The threshold stage is slow near its trip, so the triangle is slow: at ss, 0 C, 0.45 V one
* twice as slow (tri = 64 ms) moves both trips by under 1 mV.

* supply ramp
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* triangle, 0 to vdd and back, through 10 kOhm
vin src 0 pwl(0 0 {tramp} 0 {tramp+tri} {vdd} {tramp+2*tri} 0)
rs src in 10k

* device, loaded as p is in digota: out_driver's p input and cm_lut's set input
xdut in p vdd 0 restore_inv
xlut p m rail_b vdd 0 cm_lut
xout p m rail_b out vdd 0 out_driver

* M not crossed, so rail_b stays low as in the rising phase; out at mid-supply
vm m 0 pwl(0 0 {tramp} {vdd})
vout out 0 pwl(0 0 {tramp} {vdd/2})

.control
set num_threads=1
save v(in) v(p)
tran $&t_max $&t_stop 0 $&t_max uic

* find the output's crossings of vdd/2, each in its half of the triangle
let t_p_fall = -1
let t_p_rise = -1
meas tran t_p_fall when v(p)=$&vhalf fall=1 td=$&t_ramp
meas tran t_p_rise when v(p)=$&vhalf rise=1 td=$&t_peak

* print the rising-input trip only if its crossing lies in the rising half
if t_p_fall > t_ramp
  if t_p_fall < t_peak
    meas tran vin_at_fall find v(in) at=$&t_p_fall
    let trip_rise_mv = 1e3 * vin_at_fall
    let trip_rise_frac = vin_at_fall / vsupply
    echo "trip_rise_mv = $&trip_rise_mv"
    echo "trip_rise_frac = $&trip_rise_frac"
  end
end

* print the falling-input trip only if its crossing lies in the falling half
if t_p_rise > t_peak
  meas tran vin_at_rise find v(in) at=$&t_p_rise
  let trip_fall_mv = 1e3 * vin_at_rise
  echo "trip_fall_mv = $&trip_fall_mv"
end
.endc
.end
