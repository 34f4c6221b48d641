* skew size netlist: clk_out toggles at every code
.include corner.lib
.include netlist.spice
.temp 27

vvdd vdd 0 1.8
vclk clk_in 0 pulse(0 1.8 0.1n 30p 30p 370p 0.8n)
vhigh high 0 1.8
xcode0 clk_in out0 0 0 0 vdd vdd 0 phase_shifter
xcode1 clk_in out1 high 0 0 vdd vdd 0 phase_shifter
xcode2 clk_in out2 0 high 0 vdd vdd 0 phase_shifter
xcode3 clk_in out3 high high 0 vdd vdd 0 phase_shifter
xcode4 clk_in out4 0 0 high vdd vdd 0 phase_shifter
xcode5 clk_in out5 high 0 high vdd vdd 0 phase_shifter
xcode6 clk_in out6 0 high high vdd vdd 0 phase_shifter
xcode7 clk_in out7 high high high vdd vdd 0 phase_shifter
cload0 out0 0 10f
cload1 out1 0 10f
cload2 out2 0 10f
cload3 out3 0 10f
cload4 out4 0 10f
cload5 out5 0 10f
cload6 out6 0 10f
cload7 out7 0 10f

.control
set num_threads=1
set wr_singlescale
tran 5p 32.1n 0 10p
wrdata outputs.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
