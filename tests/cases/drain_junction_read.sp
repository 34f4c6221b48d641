* Second read of the drain junction, small-signal body current of three off copies
.lib @LIBRARY@ @SECTION@
.temp @TEMP@

* gate on source, a body source for each copy
x1 d s s b1 sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ ad=@AD_1@ as=@AD_1@ pd=@PD_1@ ps=@PD_1@
x2 d s s b2 sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ ad=@AD_2@ as=@AD_1@ pd=@PD_2@ ps=@PD_1@
x3 d s s b3 sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ ad=@AD_3@ as=@AD_1@ pd=@PD_3@ ps=@PD_1@
vs s 0 dc @VS@
vb1 b1 0 dc @VS@
vb2 b2 0 dc @VS@
vb3 b3 0 dc @VS@
vd d 0 dc @VD_ZERO@ ac 1

* A drain driven upward pushes charge out of the body into the positive node
* of its source, so imag(i(vb)) has the sign of Cdb.
.control
set num_threads=1
ac lin 1 100meg 100meg
let cdb_zero_1 = imag(i(vb1)) / (2 * pi * 100meg)
let cdb_zero_2 = imag(i(vb2)) / (2 * pi * 100meg)
let cdb_zero_3 = imag(i(vb3)) / (2 * pi * 100meg)
echo skew-figures-begin
echo "cdb_zero_1 = $&cdb_zero_1"
echo "cdb_zero_2 = $&cdb_zero_2"
echo "cdb_zero_3 = $&cdb_zero_3"
echo skew-figures-end
alter vd dc = @VD_HALF@
ac lin 1 100meg 100meg
let cdb_half_1 = imag(i(vb1)) / (2 * pi * 100meg)
let cdb_half_2 = imag(i(vb2)) / (2 * pi * 100meg)
let cdb_half_3 = imag(i(vb3)) / (2 * pi * 100meg)
echo skew-figures-begin
echo "cdb_half_1 = $&cdb_half_1"
echo "cdb_half_2 = $&cdb_half_2"
echo "cdb_half_3 = $&cdb_half_3"
echo skew-figures-end
.endc
.end
