* transmission_gate: one Miller bank switch, A on the x2 side, B on the MIM unit
.subckt transmission_gate A B EN VDD VSS
XMN1 A EN B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 A EN B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 A ENB B VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP2 A ENB B VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends transmission_gate
