* Sized block, clk_in to clk_out delay of one code with the wiring allowance
* sized_delay.tcl fills in the corner, netlist and code.
.include corner.lib
.include netlist.spice
.temp @TEMP@
.param vdd=@VDD@ period=0.8n edge=30p

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
@CODES@
xdut clk_in clk_out @CODE_PORTS@ vdda vdd 0 phase_shifter
cload clk_out 0 10f

.control
set num_threads=1
tran 2p @STOP@ 0 5p
let half = @VDD@ / 2
let rises = vector(8)
let falls = vector(8)
let k = 0
while k < 8
  let n = @FIRST@ + k
  meas tran in_rise when v(clk_in)=half rise=$&n
  meas tran out_rise when v(clk_out)=half rise=1 td=$&in_rise
  meas tran in_fall when v(clk_in)=half fall=$&n
  meas tran out_fall when v(clk_out)=half fall=1 td=$&in_fall
  let rises[k] = out_rise - in_rise
  let falls[k] = out_fall - in_fall
  let k = k + 1
end
meas tran y_min min v(xdut.y) from=@FROM@ to=@STOP@
meas tran y_max max v(xdut.y) from=@FROM@ to=@STOP@
meas tran x2_min min v(xdut.x2) from=@FROM@ to=@STOP@
meas tran x2_max max v(xdut.x2) from=@FROM@ to=@STOP@
meas tran idd avg i(vvdd) from=@FROM@ to=@STOP@
meas tran idda avg i(vvdda) from=@FROM@ to=@STOP@
let current = -(idd + idda)
echo skew-figures-begin
let k = 0
while k < 8
  let value = rises[k]
  echo "rise_$&k = $&value"
  let value = falls[k]
  echo "fall_$&k = $&value"
  let k = k + 1
end
echo "y_min = $&y_min"
echo "y_max = $&y_max"
echo "x2_min = $&x2_min"
echo "x2_max = $&x2_max"
echo "current = $&current"
echo skew-figures-end
.endc
.end
