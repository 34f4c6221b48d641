* phase_shifter phase bench: all eight codes, delay by crossings and by FFT, study copy with each delay by one trig/targ measure
* period and settle_periods are written by skew size (five Rf (Cde + bank) at ss_hot)
.include ../build/netlist/phase_bench.spice
.control
setplot const
let tmax = 5p
let codes = 8
let run_codes = vector(codes)
let run_supplies = run_codes*0 + supply
.endc
.include settling_clocked.sp

.control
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
