| condition | bench | figure | limit or expectation | met or not | run |
|---|---|---|---|---|---|
| sf, 0 C, 0.45 V | trip | trip_rise 150 mV (0.334 vdd), trip_fall 146 mV | 0.15 vdd <= trip_rise <= 0.6 vdd | met | build/crossings/trip_sf_cold_vdd0.45 |
| sf, 0 C, 0.45 V | lut | not printed: signoff exited 2: SIGNOFF ERROR: .include in benches/lut.sp: there is no file cells/rail_sense.spice | errors = 0 | not met | build/crossings/lut_sf_cold_vdd0.45 |
| sf, 0 C, 0.45 V | drv | out at vdd/2 - 60 mV: up 12.5 nA, down 30 nA, up/down 0.42 | 1/3 <= up/down <= 3 | met | build/crossings/drv_sf_cold_vdd0.45 |
| sf, 0 C, 0.45 V | drv | out at vdd/2: up 11 nA, down 31 nA, up/down 0.35 | 1/3 <= up/down <= 3 | met | build/crossings/drv_sf_cold_vdd0.45 |
| sf, 0 C, 0.45 V | drv | out at vdd/2 + 60 mV: up 9.5 nA, down 32 nA, up/down 0.30 | 1/3 <= up/down <= 3 | not met | build/crossings/drv_sf_cold_vdd0.45 |
| sf, 0 C, 0.45 V | follow | err_mv 2.58 mV, limit cycle 44.7 kHz | err_mv <= 25 mV | met | build/crossings/follow_sf_cold_vdd0.45 |
| ss, 0 C, 0.45 V (locked ss_cold) | trip | trip_rise 188 mV (0.418 vdd), trip_fall 184 mV | 0.15 vdd <= trip_rise <= 0.6 vdd | met | build/crossings/trip_ss_cold |
| ss, 0 C, 0.45 V (locked ss_cold) | trip, tri 64m against 32m | trip_rise moves 0.79 mV, trip_fall 0.85 mV | each moves < 2 mV | met | build/crossings/trip_ss_cold, build/crossings/trip_ss_cold_tri64m |
| ff, 70 C, 0.55 V, extracted core, cap and res high | follow | err_mv 39.8 mV, limit cycle 4926 kHz | err_mv <= 25 mV | not met | build/crossings/follow_ff_hot_cap_high_extracted |
