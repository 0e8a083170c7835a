* romslice preamplifier: NMOS pair, split PMOS loads, resistive differential load
.subckt preamp inp inm outp outm outmid vcmc vbp vbn vdda vssa

* tail, 200 uA from the 20 uA diode (10x, same L 1), 0.63 uA/um, gm/ID 19 (nfet tables, tt, L 1)
* W 320 keeps V_dsat near 70 mV, so the tail stays 60 mV out of triode at 0.88 V input, ss, 0 C
xtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=320 l=1 ad=46.4 as=55.7 pd=330.1 ps=396.1

* input pair, 100 uA each; L 0.5 for matching, 2.1 uA/um, gm/ID near 16.5 (nfet tables, tt and ss, L 0.5)
* W 48 raises the pair's source enough for the tail's headroom at 0.88 V input and lowers
* its offset share; the compensated divider carries its 105 to 115 fF at the tap
* inm carries vtap and drives outp, so a droop raises outp
xinp outm inp tail vssa sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=6.96 as=10.44 pd=51.2 ps=76.8
xinm outp inm tail vssa sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=6.96 as=10.44 pd=51.2 ps=76.8

* fixed loads, 60 uA each, gates on the slow-path integrator in cmfb
* L 0.25 W 15 gives 4 uA/um, the density of the diodes in cmfb, so vbp rests at their
* level; gm/ID 10 and V_SG near 1.1 V at ss, 0 C (pfet tables, L 0.25)
xfixp outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.25 ad=2.18 as=3.26 pd=16.16 ps=24.2
xfixm outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.25 ad=2.18 as=3.26 pd=16.16 ps=24.2

* controlled loads, 40 uA each at balance, four units against the load-bias diode's two in cmfb
* The 2:1 ratio lifts the fast loop's gain from 3.0 to 6.8 dB at ss, 1.5 V, 0 C, so the common
* mode settles within the half cycle after each kick. L 0.15 keeps the gate capacitance at vcmc small, so its poles stay near 1 GHz.
xctlp1 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlp2 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlp3 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlp4 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm1 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm2 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm3 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm4 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential load in two halves at the kit's 0.69 um width; it carries
* no common-mode current, and the midpoint outmid is the linear average of the outputs
xrdiffp outp outmid vssa sky130_fd_pr__res_high_po w=0.69 l=12.5
xrdiffm outmid outm vssa sky130_fd_pr__res_high_po w=0.69 l=12.5

.ends preamp
