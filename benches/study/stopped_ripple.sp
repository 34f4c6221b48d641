* secant-skew stopped clock with VDDA ripple

* corner
* stopped_ripple.sh finds the corner and case lines by their exact text, so
* change their values only through the script.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 rscale=1 cscale=1

* case
.param clkhigh=0 bank=0

.include ../../cells/buffer_inverter.spice
.include ../../cells/sizing_inverter.spice
.include ../../cells/gain_inverter.spice

.param unitcap=9.2f rf=43.6k

* supplies
Vvdd vdd 0 {vsup}
Vvdda vdda 0 dc {vsup} sin({vsup} 25m 20meg)
Vvss vss 0 0
Vclk clk_in 0 {clkhigh*vsup}

* input buffer
Xin1 clk_in ain vdd vss buffer_inverter
Xin2_1 ain a vdd vss buffer_inverter
Xin2_2 ain a vdd vss buffer_inverter
Xin2_3 ain a vdd vss buffer_inverter

* sizing inverter
Xsize_1 a x1 vdda vss sizing_inverter
Xsize_2 a x1 vdda vss sizing_inverter
Xsize_3 a x1 vdda vss sizing_inverter
Xsize_4 a x1 vdda vss sizing_inverter
Xsize_5 a x1 vdda vss sizing_inverter
Xsize_6 a x1 vdda vss sizing_inverter
Xsize_7 a x1 vdda vss sizing_inverter
Xsize_8 a x1 vdda vss sizing_inverter

* coupling and gain stage
Cde x1 x2 {24*unitcap*cscale}
Xgain_1 x2 y vdda vss gain_inverter
Xgain_2 x2 y vdda vss gain_inverter
Rf x2 y {rf*rscale}

* Miller bank, closed switches taken as ideal
Cbank x2 y {bank*unitcap*cscale}

* output buffer
Xout1 y yb vdd vss buffer_inverter
Xout2_1 yb clk_out vdd vss buffer_inverter
Xout2_2 yb clk_out vdd vss buffer_inverter
Cload clk_out 0 10f

.control
set num_threads=1

op
let y_dc = v(y)
let out_dc = v(clk_out)
let idd_dc = -i(vvdd)
let idda_dc = -i(vvdda)
print y_dc out_dc idd_dc idda_dc

tran 10p 150n 0 0.1n
meas tran y_pp pp v(y) from=50n to=150n
meas tran out_pp pp v(clk_out) from=50n to=150n

* crossings of VDD/2 in the same window
let above = v(clk_out) gt v(vdd)/2
let late = time gt 50n
let last = length(above) - 1
let steps = (above[1,last] - above[0,last-1])*late[1,last]
let out_cross = mean(abs(steps))*length(steps)
print y_pp out_pp out_cross
.endc

.end
