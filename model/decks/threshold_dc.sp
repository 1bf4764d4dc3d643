* restore threshold stage: current into its node against input and node levels
* restore_probe is restore_inv with its threshold stage's node n1 brought out as a port, so
* that a source can hold it. The node is swept fastest, then the input.
.param in_step=5m node_step=5m
.csparam supply={vdd}
.csparam istep={in_step}
.csparam nstep={node_step}

* supply, input and the held node
vdd vdd 0 {vdd}
vin in 0 0
vnode node 0 0
xdut in out vdd 0 node restore_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vnode 0 $&supply $&nstep vin 0 $&supply $&istep
wrdata threshold_dc.data v(in) v(node) i(vnode)
.endc
