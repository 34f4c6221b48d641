* phase_shifter clocked: the block under a running clock, one transient a run
* The including deck sets run_codes, run_supplies and the largest time step
* tmax in the const plot first. The figures of run K are element K of the
* vectors in plot $results.
.param vdd=1.8 code=0 edge=30p start=100p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam supply={vdd}
.csparam period={period}
.csparam settle_periods={settle_periods}
.csparam steady_periods={steady_periods}
.csparam steady_corners={steady_corners}
.csparam start={start}

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
xdut clk_in clk_out code0 code1 code2 vdda vdd 0 phase_shifter
cload clk_out 0 10f

.save v(clk_in) v(clk_out) v(xdut.x1) v(xdut.x2) v(xdut.y) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2)
.save i(vvdd) i(vvdda)

* The sparse KLU solver, because on the resistor networks of the extracted
* block the default one takes about ten times the CPU for the same figures
.option klu

.control
* one thread a run, as every job pool here counts them
set num_threads=1

* A run at a corner of the recorded steady state (steady_corners > 0)
* starts from that state of x1, x2, y and the bank plates and settles for
* steady_periods. Any other run settles for settle_periods, from its
* operating point, or from the record's first corner where there is one.
setplot const
let settle = settle_periods
let steady_from = -1
if steady_corners > 0
  let steady_from = 0
  let here = $temp
  let corner = 0
  while corner < steady_corners
    if abs(steady_temps[corner] - here) < 0.5 & abs(steady_supplies[corner] - supply) < 1m
      let steady_from = corner
      let settle = steady_periods
    end
    let corner = corner + 1
  end
end

* Window of 8 cycles after the settling count, with one spare period to
* pair its last edges. The FFT wants exactly 8192 samples over the window.
let cycles = 8
let points = 1024
let x2_drift_max = 3m
let tstep = period/points
let t_window = start + settle*period
let t_first = t_window - cycles*period
let t_stop = t_window + (cycles + 1)*period
let shown = cycles*points
let runs = length(run_codes)

* failed measures keep their last value, so every name exists from the start
let in_rise = 0
let in_fall = 0
let out_rise = 0
let out_fall = 0
let delay_in_rise = 0
let delay_in_fall = 0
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
let state_x1 = vector(runs)*0
let state_x2 = vector(runs)*0
let state_y = vector(runs)*0
let state_bank0 = vector(runs)*0
let state_bank1 = vector(runs)*0
let state_bank2 = vector(runs)*0

let run = 0
while run < runs
  * vectors of this plot are out of sight in the run's plots, variables are not
  let run_code = run_codes[run]
  let run_supply = run_supplies[run]
  let run_half = run_supply/2
  set half = "$&run_half"
  alterparam code = $&run_code
  alterparam vdd = $&run_supply
  if steady_from >= 0
    let steady_index = steady_from*steady_codes + run_code
    let value = steady_x1[steady_index]*run_supply
    alterparam ic_x1 = $&value
    let value = steady_x2[steady_index]*run_supply
    alterparam ic_x2 = $&value
    let value = steady_y[steady_index]*run_supply
    alterparam ic_y = $&value
    let value = steady_bank0[steady_index]*run_supply
    alterparam ic_bank0 = $&value
    let value = steady_bank1[steady_index]*run_supply
    alterparam ic_bank1 = $&value
    let value = steady_bank2[steady_index]*run_supply
    alterparam ic_bank2 = $&value
  end
  reset
  tran $&tstep $&t_stop $&t_first $&tmax
  set tran_plot = $curplot

  * Each input edge against the next output edge, at most one period later.
  * A measure's result keeps 7 digits, so out_rise - in_rise would lose
  * 0.1 ps after 400 periods; the delay is one trig/targ measure instead,
  * and out_rise stays in it so that its failure voids the figure.
  let rises = vector(cycles)*0
  let falls = vector(cycles)*0
  let cycle = 0
  while cycle < cycles
    let from = t_window + cycle*period
    meas tran in_rise when v(clk_in)=$half rise=1 from=$&from
    let to = in_rise + period
    meas tran out_rise when v(clk_out)=$half rise=1 from=$&in_rise to=$&to
    meas tran delay_in_rise trig v(clk_in) val=$half rise=1 td=$&from targ v(clk_out) val=$half rise=1 td=$&in_rise
    let rises[cycle] = delay_in_rise + 0*out_rise
    meas tran in_fall when v(clk_in)=$half fall=1 from=$&from
    let to = in_fall + period
    meas tran out_fall when v(clk_out)=$half fall=1 from=$&in_fall to=$&to
    meas tran delay_in_fall trig v(clk_in) val=$half fall=1 td=$&from targ v(clk_out) val=$half fall=1 td=$&in_fall
    let falls[cycle] = delay_in_fall + 0*out_fall
    let cycle = cycle + 1
  end
  let dr = mean(rises)
  let df = mean(falls)

  * uniform samples: the cycles before the window, then the window
  linearize v(clk_in) v(clk_out) v(xdut.x1) v(xdut.x2) v(xdut.y) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2) i(vvdd) i(vvdda)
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

  * the state at the run's last instant of the clock's phase at t = 0
  let state_index = floor(2*shown + points - start/tstep + 0.5)
  let x1_end = v(xdut.x1)[state_index]
  let x2_end = v(xdut.x2)[state_index]
  let y_end = v(xdut.y)[state_index]
  let bank0_end = v(xdut.bank0)[state_index]
  let bank1_end = v(xdut.bank1)[state_index]
  let bank2_end = v(xdut.bank2)[state_index]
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
  let state_x1[run] = {$uniform_plot}.x1_end/run_supply
  let state_x2[run] = {$uniform_plot}.x2_end/run_supply
  let state_y[run] = {$uniform_plot}.y_end/run_supply
  let state_bank0[run] = {$uniform_plot}.bank0_end/run_supply
  let state_bank1[run] = {$uniform_plot}.bank1_end/run_supply
  let state_bank2[run] = {$uniform_plot}.bank2_end/run_supply
  destroy $tran_plot $uniform_plot $fft_source $fft_plot
  let run = run + 1
end
.endc
