* Stand-in of the extracted modulator's device lines: two sizes of xhigh_po, a MiM unit and a transistor
.subckt modulator VIN CLK DOUT VCM VDD VSS
X1 VIN a VSS sky130_fd_pr__res_xhigh_po_5p73 l=283.73999
X2 a x VSS sky130_fd_pr__res_xhigh_po_5p73 l=286.57999
X3 x y VSS sky130_fd_pr__res_xhigh_po_0p69 l=341.67999
X4 y VSS sky130_fd_pr__cap_mim_m3_1 l=17.5 w=17.5
X5 DOUT CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=2
.ends
