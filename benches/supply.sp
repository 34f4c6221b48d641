* phase_shifter supply bench: all eight codes with VDD and VDDA 50 mV above and below the supply
* period, the settling counts and the recorded steady state are written by skew size
.include ../build/netlist/phase_bench.spice
.control
setplot const
let tmax = 10p
let codes = 8
let supply_step = 50m
let run_codes = vector(2*codes)
let run_codes = run_codes - codes*floor(run_codes/codes)
let run_supplies = vector(2*codes)
let run_supplies = supply + supply_step*(1 - 2*floor(run_supplies/codes))
.endc
.include clocked.inc

.control
* delay change per mV of both supplies, each code and edge, in ps/mV
let span = 2*supply_step*1e3
let change_rise = (delay_rise[0,codes-1] - delay_rise[codes,2*codes-1])*1e12/span
let change_fall = (delay_fall[0,codes-1] - delay_fall[codes,2*codes-1])*1e12/span
let largest_rise = maximum(abs(change_rise))
let largest_fall = maximum(abs(change_fall))

* the worst code and edge: the first code that reaches the largest change
let worst = largest_rise
let worst_rising = 1
let changes = abs(change_rise)
if largest_fall > largest_rise
  let worst = largest_fall
  let worst_rising = 0
  let changes = abs(change_fall)
end
let worst_code = -1
let code = codes - 1
while code >= 0
  if changes[code] >= worst
    let worst_code = code
  end
  let code = code - 1
end

echo skew-figures-begin
let value = worst
echo "sensitivity_ps_per_mv = $&value"
echo "worst_code = $&worst_code"
echo "worst_rising = $&worst_rising"
let value = maximum(x2_drift)*1e3
echo "x2_drift_max_mv = $&value"
let code = 0
while code < codes
  set index = "$&code"
  let value = change_rise[code]
  echo "change_rise_{$index}_ps_per_mv = $&value"
  let value = change_fall[code]
  echo "change_fall_{$index}_ps_per_mv = $&value"
  let code = code + 1
end
echo skew-figures-end
.endc
.end
