magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 2400 2000
<< nwell >>
rect -200 1800 2600
rect -200 200 200 1800
<< end >>
