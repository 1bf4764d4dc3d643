* restore threshold stage node: its capacitance and its coupling to the stage output
* The input and the node are held by sources at the runner's levels; the node's source
* carries 1 V of AC. Its own current gives the node's capacitance, the input source's current
* the coupling of the node to the input.
.param in_level={vdd/4} node_level={vdd/2}
.csparam f_ac=1e6

* supply, held input and node
vdd vdd 0 {vdd}
vin in 0 {in_level}
vnode node 0 {node_level} ac 1
xdut in p vdd 0 node restore_probe

* loaded as p is in digota: out_driver's p input and cm_lut's set input
xlut p m rail_b vdd 0 cm_lut
xout p m rail_b out vdd 0 out_driver
vm m 0 {vdd}
vout out 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 $&f_ac $&f_ac
let c_node = real(imag(-i(vnode)) / (2 * pi * frequency))
let c_input = real(imag(i(vin)) / (2 * pi * frequency))
print c_node c_input
wrdata threshold_ac.data c_node c_input
.endc
