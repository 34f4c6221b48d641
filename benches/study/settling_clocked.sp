* phase_shifter clocked, study copy of benches/clocked.inc: each delay by one trig/targ measure
* A measure's result keeps 7 significant digits, so out_rise - in_rise loses
* resolution as the window moves out (0.1 ps after 400 periods). The trig/targ
* measure takes the difference before it is rounded.
* The including deck sets run_codes, run_supplies and the largest time step
* tmax in the const plot first. The figures of run K are element K of the
* vectors in plot $results.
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
let x2_drift_max = 3m
let tstep = period/points
let t_window = start + settle_periods*period
let t_first = t_window - cycles*period
let t_stop = t_window + (cycles + 1)*period
let shown = cycles*points
let runs = length(run_codes)

* failed measures keep their last value, so every name exists from the start
let in_rise = 0
let in_fall = 0
let out_rise = 0
let out_fall = 0
let d_rise = 0
let d_fall = 0
let x2_settled = 0

setplot new
set results = $curplot
let delay_rise = vector(runs)*0
let delay_fall = vector(runs)*0
let fft_delay = vector(runs)*0
let idd = vector(runs)*0
let duty = vector(runs)*0
let x2_mean = vector(runs)*0
let x2_drift = vector(runs)*0
let y_max = vector(runs)*0
let y_min = vector(runs)*0

let run = 0
while run < runs
  * vectors of this plot are out of sight in the run's plots, variables are not
  let run_code = run_codes[run]
  let run_supply = run_supplies[run]
  let run_half = run_supply/2
  set half = "$&run_half"
  alterparam code = $&run_code
  alterparam vdd = $&run_supply
  reset
  tran $&tstep $&t_stop $&t_first $&tmax
  set tran_plot = $curplot

  * each input edge against the next output edge, at most one period later
  let rises = vector(cycles)*0
  let falls = vector(cycles)*0
  let cycle = 0
  while cycle < cycles
    let from = t_window + cycle*period
    meas tran in_rise when v(clk_in)=$half rise=1 from=$&from
    let to = in_rise + period
    meas tran out_rise when v(clk_out)=$half rise=1 from=$&in_rise to=$&to
    meas tran d_rise trig v(clk_in) val=$half rise=1 td=$&from targ v(clk_out) val=$half rise=1 td=$&in_rise
    let rises[cycle] = d_rise
    meas tran in_fall when v(clk_in)=$half fall=1 from=$&from
    let to = in_fall + period
    meas tran out_fall when v(clk_out)=$half fall=1 from=$&in_fall to=$&to
    meas tran d_fall trig v(clk_in) val=$half fall=1 td=$&from targ v(clk_out) val=$half fall=1 td=$&in_fall
    let falls[cycle] = d_fall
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
  let high = mean(v(clk_out)[shown,last] gt $half)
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
  let delay_rise[run] = {$tran_plot}.dr
  let delay_fall[run] = {$tran_plot}.df
  let fft_delay[run] = {$fft_plot}.fd
  let idd[run] = {$uniform_plot}.supply_current
  let duty[run] = {$uniform_plot}.high
  let x2_mean[run] = {$uniform_plot}.x2_m
  let x2_drift[run] = {$uniform_plot}.x2_d
  let y_max[run] = {$uniform_plot}.y_top
  let y_min[run] = {$uniform_plot}.y_bottom
  destroy $tran_plot $uniform_plot $fft_source $fft_plot
  let run = run + 1
end
.endc
