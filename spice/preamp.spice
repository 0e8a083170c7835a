* romslice preamplifier: NMOS pair, split PMOS loads, resistive differential load
.subckt preamp inp inm outp outm outmid vcmc vbp vbn vdda vssa

* tail, 200 uA from the 20 uA diode (10x, same L 1), 0.63 uA/um, gm/ID 19 (nfet tables, tt, L 1)
* W 320 keeps V_dsat near 70 mV, so the tail stays 60 mV out of triode at 0.88 V input, ss, 0 C
* 20 fingers of 16, as the tracking feed; the bias diode belongs in the same finger
xtail1 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail2 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail3 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail4 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail6 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail7 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail8 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail9 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail10 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail11 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail12 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail13 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail14 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail15 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail16 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail17 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail18 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail19 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtail20 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36

* input pair, 100 uA each; L 0.5 for matching, 2.1 uA/um, gm/ID near 16.5 (nfet tables, tt and ss, L 0.5)
* W 48 raises the pair's source enough for the tail's headroom at 0.88 V input and lowers
* its offset share; the compensated divider carries its 105 to 115 fF at the tap
* 8 fingers of 6 each, common-centroid in the pair's row
* inm carries vtap and drives outp, so a droop raises outp
xinp1 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp2 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp3 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp4 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp5 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp6 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp7 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinp8 outm inp tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm1 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm2 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm3 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm4 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm5 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm6 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm7 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
xinm8 outp inm tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.08 pd=6.36 ps=6.36
* dummies at both ends of the pair, sharing its tail strips; gate and outer end on vssa
xdummy1 tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.95 pd=6.36 ps=12.65
xdummy2 tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.08 as=1.95 pd=6.36 ps=12.65

* fixed loads, gates on the slow-path integrator in cmfb
* The integrator sets their current (83 uA at tt, 95 uA at ss, 1.5 V, 0 C); the size sets vbp.
* 8 fingers of 2/0.25 (16 um) fit the loads row, in the kit's 1 to 3 um bin. At ss, 1.5 V, 0 C
* they hold vbp 31 mV above one 15 um device and 6 mV above 8 fingers of 1.875, and the
* slow path's reference device needs that headroom.
xfixp1 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.65 pd=2.36 ps=4.65
xfixp2 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp3 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp4 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp6 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp7 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixp8 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm1 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm2 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm3 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm4 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm5 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm6 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm7 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.36 pd=2.36 ps=2.36
xfixm8 outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.36 as=0.65 pd=2.36 ps=4.65

* controlled loads, 40 uA each at balance, four units against the load-bias diode's two in cmfb
* The 2:1 ratio lifts the fast loop's gain from 3.0 to 6.8 dB at ss, 1.5 V, 0 C, so the common
* mode settles within the half cycle after each kick. L 0.15 keeps the gate capacitance at vcmc small, so its poles stay near 1 GHz.
xctlp1 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlp2 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlp3 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlp4 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlm1 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.65 pd=2.36 ps=4.65
xctlm2 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlm3 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xctlm4 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36

* differential load in two halves at the kit's 0.69 um width; it carries
* no common-mode current, and the midpoint outmid is the linear average of the outputs
xrdiffp outp outmid vssa sky130_fd_pr__res_high_po w=0.69 l=12.5
xrdiffm outmid outm vssa sky130_fd_pr__res_high_po w=0.69 l=12.5

.ends preamp
