* feedback_resistor: one segment of Rf, body tied to VSS
.subckt feedback_resistor A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 l=5
.ends feedback_resistor
