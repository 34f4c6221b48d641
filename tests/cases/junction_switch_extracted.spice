* transmission_gate in the form signoff extract writes, device lines only
.subckt transmission_gate A B EN VDD VSS
X0 VSS__label4xt3 EN__label2xt0 enb__a_123_598t0 VSS__label4xt2 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 VDD__label3xt2 EN__label2xt3 enb__a_123_598t1 VDD__label3xt1 sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X2 A__label0xt2 EN__label2xt2 B__label1xt1 VSS__label4xt0 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
X3 A__label0xt3 enb B__label1xt3 VDD__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.2604 pd=1.99 as=0.4704 ps=3.92 w=1.68 l=0.15
X4 B__label1xt2 EN__label2xt1 A__label0xt1 VSS__label4xt1 sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X5 B__label1xt0 enb__a_123_598t2 A__label0xt0 VDD__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.4704 pd=3.92 as=0.2604 ps=1.99 w=1.68 l=0.15
Rw0 EN EN__label2xn1 161.3
Cw0 A__label0xn0 B__label1xn0 1.33715e-16
.ends transmission_gate
