* romslice preamplifier: NMOS pair, split PMOS loads, resistive differential load
.subckt preamp inp inm outp outm outmid vcmc vbp vbn vdda vssa

* tail, 200 uA from the 20 uA diode (10x, same L 1), 2.9 uA/um, gm/ID 12 (nfet tables, tt, L 1)
* W 70 keeps Vdsat near 0.1 V for the 0.13 V left at 0.88 V input, ss, 0 C
xtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=70 l=1 ad=10.15 as=12.18 pd=72.9 ps=87.48

* input pair, 100 uA each; L 0.5 for matching, 10 uA/um, gm/ID near 9.5 (nfet tables, tt, L 0.5)
* W 10 is the largest pair that keeps the tap under 30 fF at tt and recovers from a deep
* droop at ss, 100 C; W 12 lowers the offset sigma to 5.0 mV but misses that recovery
* inm carries vtap and drives outp, so a droop raises outp
xinp outm inp tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=2.18 pd=10.58 ps=15.87
xinm outp inm tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=2.18 pd=10.58 ps=15.87

* fixed loads, 80 uA each, gates on the slow-path integrator in cmfb
* L 0.25 W 20 gives 4 uA/um, the density of the diodes in cmfb, so vbp rests at their
* level; gm/ID 10 and V_SG near 1.1 V at ss, 0 C (pfet tables, L 0.25)
xfixp outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=2.9 as=4.35 pd=21.16 ps=31.74
xfixm outm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=2.9 as=4.35 pd=21.16 ps=31.74

* controlled loads, 20 uA each at balance, two units as the load-bias diode in cmfb
* L 0.15 keeps the gate capacitance at vcmc small, so the fast path's poles stay near 1 GHz
xctlp1 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlp2 outp vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm1 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlm2 outm vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential load in two halves, about 18 kOhm in all; the gain is 5.4 to 7.0 over the
* corners and the load carries no common-mode current. The midpoint outmid is the linear
* average of the outputs.
xrdiffp outp outmid vssa sky130_fd_pr__res_high_po w=0.5 l=14
xrdiffm outmid outm vssa sky130_fd_pr__res_high_po w=0.5 l=14

* wire load estimates
cw_outp outp vssa 5f
cw_outm outm vssa 5f
cw_tail tail vssa 3f
.ends preamp
