* Stand-in for phase_shifter holding one gain stage, for the gain bench's tests.
* One inverter from x2 to y on VDDA, self-biased by an ideal feedback
* resistor rf; the clock path is a resistor to VSS.
.param rf=1meg

.subckt phase_shifter clk_in clk_out code0 code1 code2 VDDA VDD VSS
xmn y x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp y x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
rfeedback y x2 {rf}
rout clk_out VSS 10k
.ends phase_shifter
