* unity follower into 10 pF
.include cells/digota.spice
rs src inp 10k
xdut inp out out vdd 0 digota
cl out 0 10p
