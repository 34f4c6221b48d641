* mim_unit: one Miller or coupling capacitor unit, top plate first
.subckt mim_unit TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mim_unit
