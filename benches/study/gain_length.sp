Gain inverter channel length study
* The corner, supply, temperature, length and diffusion lengths below are
* the tt defaults. gain_length.sh rewrites these five lines per case in its
* own run folder.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param len=0.15
.temp 27
.param drain_length=0.295 source_length=0.265

.param cload=20f

* gain_inverter unit with its length as a parameter. Its junctions are those
* of the leaf drawn at that length, each diffusion length times the width.
.subckt gain_unit a y vdd vss len=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l={len}
+ ad={drain_length} pd={2*(1+drain_length)} as={source_length} ps={2*(1+source_length)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l={len}
+ ad={2*drain_length} pd={2*(2+drain_length)} as={2*source_length} ps={2*(2+source_length)}
.ends gain_unit

vsup vdd 0 {vdd}

* trip point and gain
* Keep cin near 1 uF. With 1 F some mismatch seeds push the transient
* into femtosecond steps on this node and a run takes a minute.
xfb x2 y vdd 0 gain_unit len={len}
rfb y x2 100meg
cin in x2 1u
vin in 0 dc 0 ac 1

* gate capacitance, gate and drain held at the trip point
xcg gq dq vdd 0 gain_unit len={len}
vgq gq 0 dc 0.9 ac 1
vdq dq 0 dc 0.9

* delay into 20 fF from a 20 ps edge
xdl din dout vdd 0 gain_unit len={len}
cl dout 0 {cload}
vdin din 0 pulse(0 {vdd} 200p 20p 20p 1980p 4n)

.control
set num_threads=1
option noinit

* mismatch mode, ngspice -D seeds=40 with the tt_mm section
if $?seeds
  let count = $seeds
  let vmset = vector(count)
  let tpdset = vector(count)
  let index = 0
  while index < count
    let seed = index + 1
    setseed $&seed
    mc_source
    op
    let vmset[index] = v(x2)
    let half = v(vdd) / 2
    set half = $&half
    tran 0.5p 4.2n
    meas tran tphl trig v(din) val=$half rise=1 targ v(dout) val=$half fall=1
    meas tran tplh trig v(din) val=$half fall=1 targ v(dout) val=$half rise=1
    let tpdset[index] = (tphl + tplh) / 2
    destroy all
    let index = index + 1
  end
  let vm_mean = mean(vmset)
  let vm_sigma = sqrt(mean((vmset - vm_mean)^2) * count / (count - 1))
  let tpd_mean = mean(tpdset)
  let tpd_sigma = sqrt(mean((tpdset - tpd_mean)^2) * count / (count - 1))
  let tpd_sigma_pct = 100 * tpd_sigma / tpd_mean
  print vmset tpdset
  print count
  print vm_mean vm_sigma tpd_mean tpd_sigma tpd_sigma_pct
  quit
end

op
let vm = v(x2)
let vm_frac = vm / v(vdd)
let half = v(vdd) / 2
set half = $&half
set cload = $&@cl[capacitance]
let gm_n = @m.xfb.xmn.msky130_fd_pr__nfet_01v8[gm]
let gds_n = @m.xfb.xmn.msky130_fd_pr__nfet_01v8[gds]
let gm_p = @m.xfb.xmp.msky130_fd_pr__pfet_01v8[gm]
let gds_p = @m.xfb.xmp.msky130_fd_pr__pfet_01v8[gds]
let itrip = @m.xfb.xmn.msky130_fd_pr__nfet_01v8[id]
let av_op = (gm_n + gm_p) / (gds_n + gds_p)
print vm vm_frac gm_n gds_n gm_p gds_p itrip av_op

alter vgq dc = $&vm
alter vdq dc = $&vm
ac lin 1 1meg 1meg
let av = mag(v(y) / v(x2))
let cg = real(abs(imag(i(vgq))) / (2 * pi * frequency))
let cgd = real(abs(imag(i(vdq))) / (2 * pi * frequency))
print av cg cgd

tran 0.5p 4.2n
meas tran tphl trig v(din) val=$half rise=1 targ v(dout) val=$half fall=1
meas tran tplh trig v(din) val=$half fall=1 targ v(dout) val=$half rise=1
let tpd = (tphl + tplh) / 2
let req = tpd / (ln(2) * $cload)
print tphl tplh tpd req
.endc
.end
