Transmission gate unit on-resistance study
* switch_resistance.sh finds the model, temperature, supply and unit lines by
* their exact text, so change their values only through the script.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param wn=0.84 nn=2 wp=1.68 np=2

* The control block sees the supply as supply, because vdd is also a node
* and would shadow it in the transient plot.
.csparam supply={vdd} nn={nn} np={np}

* junction lengths of the drawn leaf, shared middle and outer diffusion, as
* its extraction reports them and cells/transmission_gate.spice carries them
* (ad and as over w)
.param inner=0.31 outer=0.28

* pass devices, port a on the shared middle diffusion and b on the outer ones
* A one-finger unit drops the second finger line, and port a then has an
* outer diffusion of its own.
.subckt tg_pass_n a b g vss
xmn1 b g a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*outer} pd={2*(wn+outer)}
+ as={nn > 1 ? wn*inner/2 : wn*outer} ps={nn > 1 ? wn+inner : 2*(wn+outer)}
xmn2 a g b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*inner/2} pd={wn+inner} as={wn*outer} ps={2*(wn+outer)}
.ends tg_pass_n

.subckt tg_pass_p a b g vdd
xmp1 b g a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*outer} pd={2*(wp+outer)}
+ as={np > 1 ? wp*inner/2 : wp*outer} ps={np > 1 ? wp+inner : 2*(wp+outer)}
xmp2 a g b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*inner/2} pd={wp+inner} as={wp*outer} ps={2*(wp+outer)}
.ends tg_pass_p

.subckt tg_unit a b en vdd vss
xn a b en vss tg_pass_n
xp a b enb vdd tg_pass_p
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.42*outer} pd={2*(0.42+outer)} as={0.42*outer} ps={2*(0.42+outer)}
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad={0.84*outer} pd={2*(0.84+outer)} as={0.84*outer} ps={2*(0.84+outer)}
.ends tg_unit

vsup vdd 0 {vdd}
ven en 0 {vdd}
voff enoff 0 0

* on-resistance, both sides at the same voltage
xsw a b en vdd 0 tg_unit
vcm a 0 {vdd/2}
vtie b a 0

* forward current of each pass device, source at mid-rail and 0.15 V across
xsatn sn dn en 0 tg_pass_n
vsn sn 0 {vdd/2}
vdn dn 0 {vdd/2+0.15}
xsatp sp dp 0 vdd tg_pass_p
vsp sp 0 {vdd/2}
vdp dp 0 {vdd/2-0.15}

* the same with 0.30 V across, for the drain-induced rise of that current
xsatn30 sn dn30 en 0 tg_pass_n
vdn30 dn30 0 {vdd/2+0.30}
xsatp30 sp dp30 0 vdd tg_pass_p
vdp30 dp30 0 {vdd/2-0.30}

* x2 load of an off unit, bottom plate through the MIM unit to y
xoff ao bo enoff vdd 0 tg_unit
xcoff yo bo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vao ao 0 dc {vdd/2} ac 1
vyo yo 0 {vdd/2}

* y slewing through the MIM unit into b while x2 is held at mid-rail
xrise xr br en vdd 0 tg_unit
xcrise yr br sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vxr xr 0 {vdd/2}
vyr yr 0 pulse(0 {vdd} 100p 300p 300p 10n 20n)
xfall xf bf en vdd 0 tg_unit
xcfall yf bf sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vxf xf 0 {vdd/2}
vyf yf 0 pulse({vdd} 0 100p 300p 300p 10n 20n)

.control
set num_threads=1
option noinit

* mid-rail operating point
op
let gds_n = @m.xsw.xn.xmn1.msky130_fd_pr__nfet_01v8[gds]
let gds_p = @m.xsw.xp.xmp1.msky130_fd_pr__pfet_01v8[gds]
let isat_n = abs(i(vdn))
let isat_p = abs(i(vdp))
let isat30_n = abs(i(vdn30))
let isat30_p = abs(i(vdp30))
let vth_n = @m.xsw.xn.xmn1.msky130_fd_pr__nfet_01v8[vth]
let vth_p = @m.xsw.xp.xmp1.msky130_fd_pr__pfet_01v8[vth]
if nn > 1
  let gds_n = gds_n + @m.xsw.xn.xmn2.msky130_fd_pr__nfet_01v8[gds]
end
if np > 1
  let gds_p = gds_p + @m.xsw.xp.xmp2.msky130_fd_pr__pfet_01v8[gds]
end
let r_mid_n = 1 / gds_n
let r_mid_p = 1 / gds_p
let r_mid = 1 / (gds_n + gds_p)
let c_mim = @c.xcrise.c1[capacitance]
print r_mid_n r_mid_p r_mid vth_n vth_p isat_n isat_p isat30_n isat30_p c_mim

* largest on-resistance from rail to rail
save all @m.xsw.xn.xmn1.msky130_fd_pr__nfet_01v8[gds] @m.xsw.xp.xmp1.msky130_fd_pr__pfet_01v8[gds]
if nn > 1
  save @m.xsw.xn.xmn2.msky130_fd_pr__nfet_01v8[gds]
end
if np > 1
  save @m.xsw.xp.xmp2.msky130_fd_pr__pfet_01v8[gds]
end
dc vcm 0 $&supply 5m
let gds_sweep = @m.xsw.xn.xmn1.msky130_fd_pr__nfet_01v8[gds] + @m.xsw.xp.xmp1.msky130_fd_pr__pfet_01v8[gds]
if nn > 1
  let gds_sweep = gds_sweep + @m.xsw.xn.xmn2.msky130_fd_pr__nfet_01v8[gds]
end
if np > 1
  let gds_sweep = gds_sweep + @m.xsw.xp.xmp2.msky130_fd_pr__pfet_01v8[gds]
end
let r_sweep = 1 / gds_sweep
let best = 0
let index = 1
while index < length(r_sweep)
  if r_sweep[index] > r_sweep[best]
    let best = index
  end
  let index = index + 1
end
let r_max = r_sweep[best]
let v_r_max = v(a)[best]
print r_max v_r_max

* x2 load of the off unit
ac lin 1 100meg 100meg
let c_off_x2 = real(abs(imag(i(vao))) / (2 * pi * frequency))
print c_off_x2

* charge into x2 within half a 1.25 GHz period from the start of the ramp
tran 1p 600p
let half = supply / 2

* read again, the op plot's vectors are out of reach here
let c_mim = @c.xcrise.c1[capacitance]
meas tran q_rise integ i(vxr) from=100p to=500p
meas tran q_fall integ i(vxf) from=100p to=500p
meas tran b_high max v(br) from=100p to=500p
meas tran b_low min v(bf) from=100p to=500p
let q_rise_frac = abs(q_rise) / (c_mim * supply)
let q_fall_frac = abs(q_fall) / (c_mim * supply)
let b_rise_excursion = b_high - half
let b_fall_excursion = half - b_low
print q_rise_frac q_fall_frac b_rise_excursion b_fall_excursion
.endc
.end
