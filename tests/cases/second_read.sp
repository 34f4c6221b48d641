* Second read of one device, every source referred to ground
.lib @LIBRARY@ @SECTION@
.temp @TEMP@

xdut d g s b sky130_fd_pr__@DEVICE@ w=@W@ l=@L@
vs s 0 dc @VS@
vb b 0 dc @VS@
vg g 0 dc @VG_A@
vd d 0 dc @VD_A@

.control
set num_threads=1

* drain current at two bias points off the fit's own samples
op
let id_a = abs(i(vd))
echo skew-figures-begin
echo "id_a = $&id_a"
echo skew-figures-end
alter vg dc = @VG_B@
alter vd dc = @VD_B@
op
let id_b = abs(i(vd))
echo skew-figures-begin
echo "id_b = $&id_b"
echo skew-figures-end

* Gate current at the switching point, with the drain and then the source
* driven. A rising drain or source draws charge off the gate, back into the
* positive node of vg, so imag(i(vg)) has the sign of the capacitance.
alter vg dc = @VG_HALF@
alter vd dc = @VD_HALF@
alter vd ac = 1
ac lin 1 1meg 1meg
let cgd_ac = imag(i(vg)) / (2 * pi * 1meg)
echo skew-figures-begin
echo "cgd_ac = $&cgd_ac"
echo skew-figures-end
alter vd ac = 0
alter vs ac = 1
ac lin 1 1meg 1meg
let cgs_ac = imag(i(vg)) / (2 * pi * 1meg)
echo skew-figures-begin
echo "cgs_ac = $&cgs_ac"
echo skew-figures-end
.endc
.end
