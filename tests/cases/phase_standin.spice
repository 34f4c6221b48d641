* Stand-in for phase_shifter with known delays, for the phase bench's tests.
* Each code's output rises through an ideal line of delay rK and falls
* through one of delay fK (rK > fK, so the smaller of the two lines' outputs
* rises with the first and falls with the second). The code late_code gets
* an output of too long a period and missing_code none. x2 and y are sources,
* and the supplies draw a known current.
* At outlier_code alone y swings outlier_swing further, x2 ramps by
* outlier_slope, and a quarter of the rising edge comes outlier_lag late, so
* the FFT read of that code moves from its crossing read.
* Each line's delay moves with the supply by its slope (rK_slope, fK_slope,
* in s per V of vdd away from 1.8 V). With rise_first=1 the output is the
* larger of the two lines instead, so it rises with the first and falls with
* the second when rK < fK (no outlier then). x2 steps by x2_code_step a code.
.param r0=250p r1=268p r2=290p r3=310p r4=330p r5=350p r6=372p r7=390p
.param f0=150p f1=175p f2=200p f3=225p f4=250p f5=275p f6=300p f7=325p
.param x2_slope=0 y_offset=0.85 y_swing=1.1 idd_step=0.1m idd_order=1 late_code=-1 missing_code=-1
.param outlier_code=-1 outlier_swing=0.2 outlier_slope=0.375meg outlier_lag=100p
.param r0_slope=0 r1_slope=0 r2_slope=0 r3_slope=0 r4_slope=0 r5_slope=0 r6_slope=0 r7_slope=0
.param f0_slope=0 f1_slope=0 f2_slope=0 f3_slope=0 f4_slope=0 f5_slope=0 f6_slope=0 f7_slope=0
.param rise_first=0 x2_code_step=0

.subckt standin_line in out VSS params: delay=100p
tline in VSS out VSS z0=50 td={delay}
rend out VSS 50
.ends standin_line

.subckt phase_shifter clk_in clk_out code0 code1 code2 VDDA VDD VSS
xr0 clk_in r0 VSS standin_line delay={r0 + r0_slope*(vdd - 1.8)}
xr1 clk_in r1 VSS standin_line delay={r1 + r1_slope*(vdd - 1.8)}
xr2 clk_in r2 VSS standin_line delay={r2 + r2_slope*(vdd - 1.8)}
xr3 clk_in r3 VSS standin_line delay={r3 + r3_slope*(vdd - 1.8)}
xr4 clk_in r4 VSS standin_line delay={r4 + r4_slope*(vdd - 1.8)}
xr5 clk_in r5 VSS standin_line delay={r5 + r5_slope*(vdd - 1.8)}
xr6 clk_in r6 VSS standin_line delay={r6 + r6_slope*(vdd - 1.8)}
xr7 clk_in r7 VSS standin_line delay={r7 + r7_slope*(vdd - 1.8)}
xf0 clk_in f0 VSS standin_line delay={f0 + f0_slope*(vdd - 1.8)}
xf1 clk_in f1 VSS standin_line delay={f1 + f1_slope*(vdd - 1.8)}
xf2 clk_in f2 VSS standin_line delay={f2 + f2_slope*(vdd - 1.8)}
xf3 clk_in f3 VSS standin_line delay={f3 + f3_slope*(vdd - 1.8)}
xf4 clk_in f4 VSS standin_line delay={f4 + f4_slope*(vdd - 1.8)}
xf5 clk_in f5 VSS standin_line delay={f5 + f5_slope*(vdd - 1.8)}
xf6 clk_in f6 VSS standin_line delay={f6 + f6_slope*(vdd - 1.8)}
xf7 clk_in f7 VSS standin_line delay={f7 + f7_slope*(vdd - 1.8)}
bcode code VSS v = (v(code0) > 0.5*v(VDDA)) + 2*(v(code1) > 0.5*v(VDDA)) + 4*(v(code2) > 0.5*v(VDDA))
rcode code VSS 1meg
boutlier outlier VSS v = abs(v(code) - {outlier_code}) < 0.5

* this code's lines
brising rising VSS v = v(code) < 0.5 ? v(r0) : v(code) < 1.5 ? v(r1) : v(code) < 2.5 ? v(r2) :
+ v(code) < 3.5 ? v(r3) : v(code) < 4.5 ? v(r4) : v(code) < 5.5 ? v(r5) : v(code) < 6.5 ? v(r6) : v(r7)
bfalling falling VSS v = v(code) < 0.5 ? v(f0) : v(code) < 1.5 ? v(f1) : v(code) < 2.5 ? v(f2) :
+ v(code) < 3.5 ? v(f3) : v(code) < 4.5 ? v(f4) : v(code) < 5.5 ? v(f5) : v(code) < 6.5 ? v(f6) : v(f7)

* The late quarter's line is fed only at outlier_code, so that at every
* other code it adds no breakpoints to the run.
blag_in lag_in VSS v = v(outlier) > 0.5 ? v(rising) : 0
xlag lag_in lag VSS standin_line delay={outlier_lag}

vslow slow VSS pulse(0 {vdd} 100p 30p 30p 570p 1.2n)
bout clk_out VSS v = abs(v(code) - {late_code}) < 0.5 ? v(slow) : abs(v(code) - {missing_code}) < 0.5 ? 0 :
+ {rise_first} > 0.5 ? max(v(rising), v(falling)) : min(v(outlier) > 0.5 ? 0.75*v(rising) + 0.25*v(lag) : v(rising), v(falling))

* x1 and the bank plates hold the value that the run starts them at, so
* that the tests see the deck's .ic of a recorded steady state
rx1 x1 VSS 1g
cx1 x1 VSS 1p
rbank0 bank0 VSS 1g
cbank0 bank0 VSS 1p
rbank1 bank1 VSS 1g
cbank1 bank1 VSS 1p
rbank2 bank2 VSS 1g
cbank2 bank2 VSS 1p

* x2 and y sit behind 1 ohm, because a deck's .ic on a node that a source
* holds leaves the KLU solver a singular matrix
bx2 x2_source VSS v = {0.47*vdd} + {x2_code_step}*v(code) + ({x2_slope} + {outlier_slope}*v(outlier))*time
rx2 x2_source x2 1
by y_source VSS v = {y_offset} + ({y_swing} + {outlier_swing}*v(outlier))*sin(2*pi*1.25g*time)
ry y_source y 1
rvdd VDD VSS 3.6k
rvdda VDDA VSS 1.8k
bidd VDDA VSS i = {idd_step}*({idd_order} > 0 ? v(code) : 7 - v(code))
.ends phase_shifter
