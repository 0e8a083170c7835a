* romslice bias: input diode on ibias, filtered gate line to vbn
.subckt bias ibias en vbn vdda vssa

* input diode, 20 uA; L 1 for matching with the 10x tail, 0.63 uA/um, gm/ID 19
* (nfet tables, tt, L 1), the tail's density so the tail can run with a low V_dsat
xdiode ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=5.57 pd=33.2 ps=39.7

* gate filter, about 20 kOhm and 0.4 pF (8 ns)
* Keeps the clock kickback on the tail's gate from reaching the pin and the other mirrors.
xfilter ibias vbn vssa sky130_fd_pr__res_high_po w=0.35 l=22
xcap vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
cw_vbn vbn vssa 5f
.ends bias
