* unity follower into cload, 10 pF unless a sweep sets it
.include cells/digota.spice
.param cload=10p
rs src inp 10k
xdut inp out out vdd 0 digota
cl out 0 {cload}
