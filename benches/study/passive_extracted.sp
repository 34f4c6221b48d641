Passive units, extracted feedback_resistor and mim_unit cells
* passive_units.sh extracted finds the model block, .temp, the first .param
* line and the two netlist lines by their exact text, so change their values
* only through the script.

* models, the tt section of sky130.lib.spice
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.temp 27
.param seglen=5 capw=2 capl=2

.param itest=1u vstall=0.4

* extracted cells, as signoff writes them
.include ../../build/signoff/phase_shifter/netlists/feedback_resistor.spice
.include ../../build/signoff/phase_shifter/netlists/mim_unit.spice

* extracted segment at the test current and at the stall voltage
xext re 0 0 feedback_resistor
iext 0 re dc {itest}
xextstall rse 0 0 feedback_resistor
vextstall rse 0 dc {vstall}

* extracted segment to VSS, both ends driven together
xextbody ce ce ceb feedback_resistor
vce ce 0 dc 0 ac 1
vceb ceb 0 dc 0

* extracted MIM unit, top driven
xtopdrive tt tb tv mim_unit
vtt tt 0 dc 0 ac 1
vtb tb 0 dc 0
vtv tv 0 dc 0

* extracted MIM unit, bottom driven
xbotdrive bt bb bv mim_unit
vbt bt 0 dc 0
vbb bb 0 dc 0 ac 1
vbv bv 0 dc 0

* model units for comparison
xmodel rm 0 0 sky130_fd_pr__res_high_po_0p35 l={seglen}
imodel 0 rm dc {itest}
xmodelmim mt mb sky130_fd_pr__cap_mim_m3_1 w={capw} l={capl}
vmt mt 0 dc 0 ac 1
vmb mb 0 dc 0

.control
set num_threads=1
option noinit

op
let r_ext = v(re) / @iext[dc]
let r_ext_stall = v(rse) / abs(i(vextstall))
let r_model = v(rm) / @imodel[dc]
print r_ext r_ext_stall r_model

ac lin 1 100meg 100meg
let omega = 2 * pi * frequency
let c_ext_body = real(abs(imag(i(vceb))) / omega)
let c_top_bot = real(abs(imag(i(vtb))) / omega)
let c_bot_top = real(abs(imag(i(vbt))) / omega)
let c_top_vss = real(abs(imag(i(vtv))) / omega)
let c_bot_vss = real(abs(imag(i(vbv))) / omega)
let c_top_total = real(abs(imag(i(vtt))) / omega)
let c_mim_model = real(abs(imag(i(vmb))) / omega)
print c_ext_body c_top_bot c_bot_top c_top_vss c_bot_vss c_top_total c_mim_model
.endc
.end
