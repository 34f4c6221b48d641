package ifneeded skew 0.1 [list apply {{dir} {
    foreach file {skew.tcl kit.tcl spice.tcl fit.tcl characterise.tcl junction.tcl mismatch.tcl record.tcl predict.tcl bench.tcl size.tcl confirm.tcl report.tcl tile.tcl} {
        source [file join $dir $file]
    }
    package provide skew 0.1
}} $dir]
