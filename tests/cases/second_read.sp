* Second read of one device: currents at full drive and gate capacitances from an AC run
* tests/skew.test fills in the @...@ fields; every source is referred to ground.
.lib @LIBRARY@ @SECTION@
.temp @TEMP@

xdut d g s b sky130_fd_pr__@DEVICE@ w=@W@ l=@L@
vs s 0 dc @VS@
vb b 0 dc @VS@
vg g 0 dc @VG_FULL@
vd d 0 dc @VD_FULL@

.control
set num_threads=1

* saturation current at Vgs = Vds = VDD, and at Vds = VDD/2
op
let id_full = abs(i(vd))
echo skew-figures-begin
echo "id_full = $&id_full"
echo skew-figures-end
alter vd dc = @VD_HALF@
op
let id_half_vds = abs(i(vd))
echo skew-figures-begin
echo "id_half_vds = $&id_half_vds"
echo skew-figures-end

* drain and then source driven at the switching point, gate current read
alter vg dc = @VG_HALF@
alter vd dc = @VD_HALF@
alter vd ac = 1
ac lin 1 1meg 1meg
let cgd_ac = abs(imag(i(vg))) / (2 * pi * 1meg)
echo skew-figures-begin
echo "cgd_ac = $&cgd_ac"
echo skew-figures-end
alter vd ac = 0
alter vs ac = 1
ac lin 1 1meg 1meg
let cgs_ac = abs(imag(i(vg))) / (2 * pi * 1meg)
echo skew-figures-begin
echo "cgs_ac = $&cgs_ac"
echo skew-figures-end
.endc
.end
