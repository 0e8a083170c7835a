* romslice bias: input diode on ibias, filtered gate line to vbn
.subckt bias ibias vbn vdda vssa

* input diode, 20 uA; L 1 for matching with the 10x tail, Vdsat near 0.1 V at ss 0 C
* (nfet tables, L 1, gm/ID 13)
xdiode ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=1 ad=1.02 as=2.03 pd=7.58 ps=15.16

* gate filter, about 20 kOhm and 0.4 pF (8 ns)
* Keeps the clock kickback on the tail's gate from reaching the pin and the other mirrors.
xfilter ibias vbn vssa sky130_fd_pr__res_high_po w=0.35 l=22
xcap vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
cw_vbn vbn vssa 5f
.ends bias
