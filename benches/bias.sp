* phase_shifter bias bench: x2 as a fraction of VDDA with the clock stopped and running, codes 000 and 111
* period, the settling counts and the recorded steady state are written by skew size
.include ../build/netlist/phase_bench.spice
.control
setplot const
let tmax = 10p
let run_codes = vector(2)*7
let run_supplies = run_codes*0 + supply
.endc
.include clocked.inc

.control
* the clock source holds clk_in low at the operating point
let x2_stopped = vector(2)*0
let idd_stopped = vector(2)*0
let run = 0
while run < 2
  let run_code = run_codes[run]
  alterparam code = $&run_code
  alterparam vdd = $&supply
  reset
  op
  set op_plot = $curplot
  let x2_op = v(xdut.x2)
  let idd_op = -(i(vvdd) + i(vvdda))
  setplot $results
  let x2_stopped[run] = {$op_plot}.x2_op
  let idd_stopped[run] = {$op_plot}.idd_op
  destroy $op_plot
  let run = run + 1
end

* each figure once for each code, 000 then 111
echo skew-figures-begin
let run = 0
while run < 2
  let value = x2_stopped[run]/supply
  echo "x2_frac_stopped = $&value"
  let value = x2_mean[run]/supply
  echo "x2_frac_running = $&value"
  let value = idd_stopped[run]*1e3
  echo "idd_stopped_ma = $&value"
  let run = run + 1
end
let value = maximum(x2_drift)*1e3
echo "x2_drift_max_mv = $&value"
echo skew-figures-end
.endc
.end
