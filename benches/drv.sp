* out_driver output current
.include cells/out_driver.spice
.param dv=60m
.csparam vsupply={vdd}

* supply
vdd vdd 0 {vdd}

* gates of an up pulse: M crossed (m low), P not (p high), rising phase (rail_b low)
vpu p_up 0 {vdd}
vmu m_up 0 0
* gates of a down pulse: P crossed (p low), M not (m high), rising phase
vpd p_dn 0 0
vmd m_dn 0 {vdd}
vrail rail_b 0 0

* up pulse, out held at mid-supply and 60 mV below and above
xup_lo p_up m_up rail_b out_up_lo vdd 0 out_driver
xup_mid p_up m_up rail_b out_up_mid vdd 0 out_driver
xup_hi p_up m_up rail_b out_up_hi vdd 0 out_driver
vup_lo out_up_lo 0 {vdd/2-dv}
vup_mid out_up_mid 0 {vdd/2}
vup_hi out_up_hi 0 {vdd/2+dv}

* down pulse, the same levels
xdn_lo p_dn m_dn rail_b out_dn_lo vdd 0 out_driver
xdn_mid p_dn m_dn rail_b out_dn_mid vdd 0 out_driver
xdn_hi p_dn m_dn rail_b out_dn_hi vdd 0 out_driver
vdn_lo out_dn_lo 0 {vdd/2-dv}
vdn_mid out_dn_mid 0 {vdd/2}
vdn_hi out_dn_hi 0 {vdd/2+dv}

.control
set num_threads=1
op

* take currents into out as positive: an up pulse sources, a down pulse sinks
let up_lo = 1e9 * i(vup_lo)
let up_mid = 1e9 * i(vup_mid)
let up_hi = 1e9 * i(vup_hi)
let dn_lo = -1e9 * i(vdn_lo)
let dn_mid = -1e9 * i(vdn_mid)
let dn_hi = -1e9 * i(vdn_hi)

* print each as a magnitude only if it flows the way of its pulse
if up_lo > 0
  echo "idrv_up_lo_na = $&up_lo"
end
if up_mid > 0
  echo "idrv_up_mid_na = $&up_mid"
end
if up_hi > 0
  echo "idrv_up_hi_na = $&up_hi"
end
if dn_lo > 0
  echo "idrv_down_lo_na = $&dn_lo"
end
if dn_mid > 0
  echo "idrv_down_mid_na = $&dn_mid"
end
if dn_hi > 0
  echo "idrv_down_hi_na = $&dn_hi"
end
.endc
.end
