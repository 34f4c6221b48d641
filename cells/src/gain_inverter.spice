* gain_inverter: shunt-feedback gain stage unit, one finger each
.subckt gain_inverter A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends gain_inverter
