* phase_shifter phase bench: all eight codes, delay by crossings and by FFT
* period and settle_periods are written by skew size (five Rf (Cde + bank) at ss_hot)
.include ../build/netlist/phase_bench.spice
.param vdd=1.8 code=0 edge=30p start=100p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam supply={vdd}
.csparam period={period}
.csparam settle_periods={settle_periods}
.csparam start={start}

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
xdut clk_in clk_out code0 code1 code2 vdda vdd 0 phase_shifter
cload clk_out 0 10f

.save v(clk_in) v(clk_out) v(xdut.x2) v(xdut.y) i(vvdd) i(vvdda)

.control
* Window of 8 cycles after the settling count, with one spare period to
* pair its last edges. The FFT wants exactly 8192 samples over the window.
setplot const
let cycles = 8
let points = 1024
let codes = 8
let tmax = 5p
let x2_drift_max = 3m
let half = supply/2
let tstep = period/points
let t_window = start + settle_periods*period
let t_first = t_window - cycles*period
let t_stop = t_window + (cycles + 1)*period
let shown = cycles*points

* failed measures keep their last value, so every name exists from the start
let in_rise = 0
let in_fall = 0
let out_rise = 0
let out_fall = 0
let x2_settled = 0

setplot new
set results = $curplot
let delay_rise = vector(codes)*0
let delay_fall = vector(codes)*0
let fft_delay = vector(codes)*0
let idd = vector(codes)*0
let duty = vector(codes)*0
let x2_mean = vector(codes)*0
let x2_drift = vector(codes)*0
let y_max = vector(codes)*0
let y_min = vector(codes)*0

let code = 0
while code < codes
  alterparam code = $&code
  reset
  tran $&tstep $&t_stop $&t_first $&tmax
  set tran_plot = $curplot

  * each input edge against the next output edge, at most one period later
  let rises = vector(cycles)*0
  let falls = vector(cycles)*0
  let cycle = 0
  while cycle < cycles
    let from = t_window + cycle*period
    meas tran in_rise when v(clk_in)=$&half rise=1 from=$&from
    let to = in_rise + period
    meas tran out_rise when v(clk_out)=$&half rise=1 from=$&in_rise to=$&to
    let rises[cycle] = out_rise - in_rise
    meas tran in_fall when v(clk_in)=$&half fall=1 from=$&from
    let to = in_fall + period
    meas tran out_fall when v(clk_out)=$&half fall=1 from=$&in_fall to=$&to
    let falls[cycle] = out_fall - in_fall
    let cycle = cycle + 1
  end
  let dr = mean(rises)
  let df = mean(falls)

  * uniform samples: the cycles before the window, then the window
  linearize v(clk_in) v(clk_out) v(xdut.x2) v(xdut.y) i(vvdd) i(vvdda)
  set uniform_plot = $curplot
  let before = v(xdut.x2)[0,shown-1]
  let last = 2*shown - 1
  let x2_now = v(xdut.x2)[shown,last]
  let x2_m = mean(x2_now)
  let x2_d = abs(x2_m - mean(before))
  let x2_at = t_window
  if x2_d > x2_drift_max
    let x2_at = t_stop + period
  end
  let supply_current = -mean(i(vvdd)[shown,last] + i(vvdda)[shown,last])
  let high = mean(v(clk_out)[shown,last] gt half)
  let y_top = maximum(v(xdut.y)[shown,last])
  let y_bottom = minimum(v(xdut.y)[shown,last])
  let t_fft = time[shown,last]
  let in_fft = v(clk_in)[shown,last]
  let out_fft = v(clk_out)[shown,last]

  * fundamental of the window, bin 8 of its FFT
  setplot new
  set fft_source = $curplot
  let time = {$uniform_plot}.t_fft
  settype time time
  setscale time
  let clock_in = {$uniform_plot}.in_fft
  let clock_out = {$uniform_plot}.out_fft
  set specwindow = none
  fft clock_in clock_out
  set fft_plot = $curplot
  let lag = ph(clock_in[cycles]) - ph(clock_out[cycles])
  let lag = lag - 2*pi*floor(lag/(2*pi))
  let fd = lag/(2*pi)*period

  * an x2 mean still moving between the two windows fails this measure
  setplot $tran_plot
  let x2_at = {$uniform_plot}.x2_at
  meas tran x2_settled find v(xdut.x2) at=$&x2_at

  setplot $results
  let delay_rise[code] = {$tran_plot}.dr
  let delay_fall[code] = {$tran_plot}.df
  let fft_delay[code] = {$fft_plot}.fd
  let idd[code] = {$uniform_plot}.supply_current
  let duty[code] = {$uniform_plot}.high
  let x2_mean[code] = {$uniform_plot}.x2_m
  let x2_drift[code] = {$uniform_plot}.x2_d
  let y_max[code] = {$uniform_plot}.y_top
  let y_min[code] = {$uniform_plot}.y_bottom
  destroy $tran_plot $uniform_plot $fft_source $fft_plot
  let code = code + 1
end

* phases from code 000, the mean edge and the rising edge of clk_out alone
let to_deg = 360/period
let delay_mean = (delay_rise + delay_fall)/2
let phase = (delay_mean - delay_mean[0])*to_deg
let phase_rise = (delay_rise - delay_rise[0])*to_deg
let phase_fft = fft_delay - fft_delay[0]
let phase_fft = (phase_fft - period*floor(phase_fft/period + 0.5))*to_deg
let range = phase[codes-1]
let range_rise = phase_rise[codes-1]
let lsb = abs(range)/(codes - 1)
let lsb_rise = abs(range_rise)/(codes - 1)
let steps = (phase[1,codes-1] - phase[0,codes-2])/lsb
let steps_rise = (phase_rise[1,codes-1] - phase_rise[0,codes-2])/lsb_rise
let fft_error = maximum(abs(phase_fft - phase))
let over = maximum(y_max) - supply
let under = -minimum(y_min)
let over = (over + abs(over))/2
let under = (under + abs(under))/2

echo skew-figures-begin
let value = range
echo "range_deg = $&value"
let value = minimum(steps)
echo "step_min_lsb = $&value"
let value = maximum(steps)
echo "step_max_lsb = $&value"
let value = range_rise
echo "range_rise_deg = $&value"
let value = minimum(steps_rise)
echo "step_min_rise_lsb = $&value"
let value = maximum(steps_rise)
echo "step_max_rise_lsb = $&value"
let value = fft_error
echo "fft_error_deg = $&value"
let value = maximum(idd)*1e3
echo "idd_max_ma = $&value"
let value = minimum(duty)*100
echo "duty_min_pct = $&value"
let value = maximum(duty)*100
echo "duty_max_pct = $&value"
let value = over
echo "y_over_rail_v = $&value"
let value = under
echo "y_under_rail_v = $&value"
let value = maximum(x2_drift)*1e3
echo "x2_drift_max_mv = $&value"
let code = 0
while code < codes
  set index = "$&code"
  let value = delay_rise[code]*1e12
  echo "delay_rise_{$index}_ps = $&value"
  let value = delay_fall[code]*1e12
  echo "delay_fall_{$index}_ps = $&value"
  let value = phase[code]
  echo "phase_{$index}_deg = $&value"
  let value = phase_rise[code]
  echo "phase_rise_{$index}_deg = $&value"
  let value = phase_fft[code]
  echo "phase_fft_{$index}_deg = $&value"
  let value = idd[code]*1e3
  echo "idd_{$index}_ma = $&value"
  let value = duty[code]*100
  echo "duty_{$index}_pct = $&value"
  let value = x2_mean[code]/supply
  echo "x2_frac_{$index} = $&value"
  let value = y_max[code]
  echo "y_max_{$index}_v = $&value"
  let value = y_min[code]
  echo "y_min_{$index}_v = $&value"
  let code = code + 1
end
echo skew-figures-end
.endc
.end
