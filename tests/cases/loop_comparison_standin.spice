* Stand-in of an extracted modulator: the loop's passives in sizes of their own, a transistor, a dummy and wiring
.subckt modulator VIN CLK DOUT VCM VDD VSS
X1 xcomparator_tail y xcomparator_latch_p VSS sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=2
X2 VIN rin_middle VSS sky130_fd_pr__res_xhigh_po_5p73 l=60
X3 rin_middle x VSS sky130_fd_pr__res_xhigh_po_5p73 l=60
X4 feedback rfb_middle VSS sky130_fd_pr__res_xhigh_po_5p73 l=66
X5 rfb_middle x VSS sky130_fd_pr__res_xhigh_po_5p73 l=66
X6 x r2_middle VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
X7 r2_middle y VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
X8 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p69 l=30
X9 VCM VSS VSS sky130_fd_pr__res_xhigh_po_0p69
+ l=34
X10 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=60
X11 x VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 VCM VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 VCM VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 x VSS 5e-15
Cw1 x y 2e-15
Cw2 CLK y 7e-15
Cw3 VCM VSS 3e-15
Cw4 CLK DOUT 1e-15
Cw5 VSS rin_middle 4e-15
.ends modulator
