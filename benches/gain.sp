* phase_shifter gain bench: gain stage at its trip point and the impedance at x2, clock stopped
.param vdd=1.8

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 0
xdut clk_in clk_out code0 code1 code2 vdda vdd 0 phase_shifter
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
cload clk_out 0 10f
iinject 0 xdut.x2 dc 0 ac 1

.control
ac lin 1 1k 1k
let av = mag(v(xdut.y))/mag(v(xdut.x2))
let x2_ohm = mag(v(xdut.x2))
echo skew-figures-begin
let value = av
echo "av = $&value"
let value = x2_ohm
echo "x2_ohm = $&value"
echo skew-figures-end
.endc
.end
