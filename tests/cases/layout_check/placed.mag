magic
tech sky130A
timestamp 0
use island island_0
timestamp 0
transform 1 0 500 0 1 0
box -300 -300 1500 1300
<< labels >>
flabel metal1 s 700 860 1500 900 0 FreeSans 400 0 0 0 VDDA
port 1 nsew power bidirectional
rlabel metal1 1200 400 1500 440 0 VDD
port 2 nsew power bidirectional
rlabel metal1 700 120 1500 160 0 VSS
port 3 nsew ground bidirectional
<< end >>
