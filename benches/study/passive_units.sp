Passive units, feedback resistor segment and MIM unit from the kit models
* passive_units.sh finds the model block, .temp and the first .param line by
* their exact text, so change their values only through the script.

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

* whole segments in series
.subckt segment a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l={seglen}
.ends segment

.subckt segments2 a b vss
x1 a mid vss segment
x2 mid b vss segment
.ends segments2

.subckt segments4 a b vss
x1 a mid vss segments2
x2 mid b vss segments2
.ends segments4

.subckt segments8 a b vss
x1 a mid vss segments4
x2 mid b vss segments4
.ends segments8

* one segment at the test current and at the stall voltage
x1 r1 0 0 segment
i1 0 r1 dc {itest}
xstall rs 0 0 segment
vstall rs 0 dc {vstall}

x2 r2 0 0 segments2
i2 0 r2 dc {itest}
x4 r4 0 0 segments4
i4 0 r4 dc {itest}
x8 r8 0 0 segments8
i8 0 r8 dc {itest}

* segment to body, both ends driven together
xbody cs cs cb segment
vcs cs 0 dc 0 ac 1
vcb cb 0 dc 0

* MIM unit, top driven and bottom at AC ground
xmim top bot sky130_fd_pr__cap_mim_m3_1 w={capw} l={capl}
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0

.control
set num_threads=1
option noinit

op
let r_seg = v(r1) / @i1[dc]
let r_seg_stall = v(rs) / abs(i(vstall))
let r_2 = v(r2) / @i2[dc]
let r_4 = v(r4) / @i4[dc]
let r_8 = v(r8) / @i8[dc]
print r_seg r_seg_stall r_2 r_4 r_8

ac lin 1 100meg 100meg
let c_seg_body = real(abs(imag(i(vcb))) / (2 * pi * frequency))
let c_mim = real(abs(imag(i(vbot))) / (2 * pi * frequency))
print c_seg_body c_mim
.endc
.end
