* phase_shifter settling tail: the slow nodes over one long run of one code
* period, tail_periods and tail_code come with the bench parameters (benches/study/settling.tcl)
.param vdd=1.8 code={tail_code} edge=30p start=100p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam supply={vdd}
.csparam period={period}
.csparam periods={tail_periods}
.csparam start={start}

* sources and load as in benches/clocked.inc
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
xdut clk_in clk_out code0 code1 code2 vdda vdd 0 phase_shifter
cload clk_out 0 10f

.save v(clk_in) v(clk_out) v(xdut.x1) v(xdut.x2) v(xdut.y) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2)

.control
setplot const
let cycles = 8
let tmax = 5p
let tstep = period/256
let t_stop = start + periods*period
let windows = floor(periods/cycles)
tran $&tstep $&t_stop 0 $&tmax

* each window's mean, and each node just before the window's first rising edge
let x1_mean = vector(windows)*0
let x2_mean = vector(windows)*0
let y_mean = vector(windows)*0
let bank0_mean = vector(windows)*0
let bank1_mean = vector(windows)*0
let bank2_mean = vector(windows)*0
let x1_edge = vector(windows)*0
let x2_edge = vector(windows)*0
let y_edge = vector(windows)*0
let bank0_edge = vector(windows)*0
let bank1_edge = vector(windows)*0
let bank2_edge = vector(windows)*0
let window = 0
while window < windows
  let from = start + window*cycles*period
  let to = from + cycles*period
  meas tran m_x1 avg v(xdut.x1) from=$&from to=$&to
  meas tran m_x2 avg v(xdut.x2) from=$&from to=$&to
  meas tran m_y avg v(xdut.y) from=$&from to=$&to
  meas tran m_bank0 avg v(xdut.bank0) from=$&from to=$&to
  meas tran m_bank1 avg v(xdut.bank1) from=$&from to=$&to
  meas tran m_bank2 avg v(xdut.bank2) from=$&from to=$&to
  meas tran e_x1 find v(xdut.x1) at=$&from
  meas tran e_x2 find v(xdut.x2) at=$&from
  meas tran e_y find v(xdut.y) at=$&from
  meas tran e_bank0 find v(xdut.bank0) at=$&from
  meas tran e_bank1 find v(xdut.bank1) at=$&from
  meas tran e_bank2 find v(xdut.bank2) at=$&from
  let x1_mean[window] = m_x1
  let x2_mean[window] = m_x2
  let y_mean[window] = m_y
  let bank0_mean[window] = m_bank0
  let bank1_mean[window] = m_bank1
  let bank2_mean[window] = m_bank2
  let x1_edge[window] = e_x1
  let x2_edge[window] = e_x2
  let y_edge[window] = e_y
  let bank0_edge[window] = e_bank0
  let bank1_edge[window] = e_bank1
  let bank2_edge[window] = e_bank2
  let window = window + 1
end

* at the end: just before the last rising edge, and at the phase of t = 0
* (start before that edge, with the clock low); the last point may fall a
* hair short of t_stop, so the edge is taken 1 ps early
let t_end = t_stop - 1p
let t_low = t_stop - start
meas tran z_x1 find v(xdut.x1) at=$&t_end
meas tran z_x2 find v(xdut.x2) at=$&t_end
meas tran z_y find v(xdut.y) at=$&t_end
meas tran z_bank0 find v(xdut.bank0) at=$&t_end
meas tran z_bank1 find v(xdut.bank1) at=$&t_end
meas tran z_bank2 find v(xdut.bank2) at=$&t_end
meas tran l_x1 find v(xdut.x1) at=$&t_low
meas tran l_x2 find v(xdut.x2) at=$&t_low
meas tran l_y find v(xdut.y) at=$&t_low
meas tran l_bank0 find v(xdut.bank0) at=$&t_low
meas tran l_bank1 find v(xdut.bank1) at=$&t_low
meas tran l_bank2 find v(xdut.bank2) at=$&t_low

echo skew-figures-begin
let value = windows
echo "windows = $&value"
let value = supply
echo "supply_v = $&value"
let window = 0
while window < windows
  set index = "$&window"
  let value = x1_mean[window]
  echo "x1_mean_{$index}_v = $&value"
  let value = x2_mean[window]
  echo "x2_mean_{$index}_v = $&value"
  let value = y_mean[window]
  echo "y_mean_{$index}_v = $&value"
  let value = bank0_mean[window]
  echo "bank0_mean_{$index}_v = $&value"
  let value = bank1_mean[window]
  echo "bank1_mean_{$index}_v = $&value"
  let value = bank2_mean[window]
  echo "bank2_mean_{$index}_v = $&value"
  let value = x1_edge[window]
  echo "x1_edge_{$index}_v = $&value"
  let value = x2_edge[window]
  echo "x2_edge_{$index}_v = $&value"
  let value = y_edge[window]
  echo "y_edge_{$index}_v = $&value"
  let value = bank0_edge[window]
  echo "bank0_edge_{$index}_v = $&value"
  let value = bank1_edge[window]
  echo "bank1_edge_{$index}_v = $&value"
  let value = bank2_edge[window]
  echo "bank2_edge_{$index}_v = $&value"
  let window = window + 1
end
echo "x1_end_v = $&z_x1"
echo "x2_end_v = $&z_x2"
echo "y_end_v = $&z_y"
echo "bank0_end_v = $&z_bank0"
echo "bank1_end_v = $&z_bank1"
echo "bank2_end_v = $&z_bank2"
echo "x1_low_v = $&l_x1"
echo "x2_low_v = $&l_x2"
echo "y_low_v = $&l_y"
echo "bank0_low_v = $&l_bank0"
echo "bank1_low_v = $&l_bank1"
echo "bank2_low_v = $&l_bank2"
echo skew-figures-end
.endc
.end
