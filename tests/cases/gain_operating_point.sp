* Operating point of the gain stand-in: small-signal figures of both devices
.param vdd=1.8

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 0
xdut clk_in clk_out code0 code1 code2 vdda vdd 0 phase_shifter
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
cload clk_out 0 10f

.control
op
let gm_n = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gm]
let gds_n = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gds]
let gm_p = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm]
let gds_p = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds]
echo skew-figures-begin
echo "gm_n = $&gm_n"
echo "gds_n = $&gds_n"
echo "gm_p = $&gm_p"
echo "gds_p = $&gds_p"
let value = v(xdut.x2)
echo "x2_v = $&value"
let value = v(xdut.y)
echo "y_v = $&value"
echo skew-figures-end
.endc
.end
