* phase_shifter Monte Carlo bench: codes 000 and 111, the code-111 shift of both edges
* period, the settling counts and the recorded steady state are written by skew size
.include ../build/netlist/phase_bench.spice
.control
setplot const
let tmax = 5p
let run_codes = vector(2)*7
let run_supplies = run_codes*0 + supply
.endc
.include clocked.inc

.control
let to_deg = 360/period
let delay_mean = (delay_rise + delay_fall)/2

echo skew-figures-begin
let value = (delay_mean[1] - delay_mean[0])*to_deg
echo "shift111_deg = $&value"
let value = (delay_rise[1] - delay_rise[0])*to_deg
echo "shift111_rise_deg = $&value"
let value = maximum(x2_drift)*1e3
echo "x2_drift_max_mv = $&value"
let value = delay_rise[0]*1e12
echo "delay_rise_0_ps = $&value"
let value = delay_fall[0]*1e12
echo "delay_fall_0_ps = $&value"
let value = delay_rise[1]*1e12
echo "delay_rise_7_ps = $&value"
let value = delay_fall[1]*1e12
echo "delay_fall_7_ps = $&value"
echo skew-figures-end
.endc
.end
