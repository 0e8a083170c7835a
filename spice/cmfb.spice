* romslice common-mode feedback: tracking diodes, sense pair, load-bias diode at vcmc
.subckt cmfb outp outm outmid vcmc vbp vcmref vbn vdda vssa

* tracking current I_T = 20 uA, from vbn through a PMOS mirror
* feed as the bias diode (nfet tables, tt, L 1, gm/ID 19); PMOS at 2 uA/um, gm/ID 10
* (pfet tables, tt, L 0.5), which leaves 0.5 V across the copy at ss, 1.5 V, 0 C
xtfeed tfeed vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=5.57 pd=33.2 ps=39.7
xtdiode tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtcopy vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* tracking diodes, I_T/2 each, same L as the input pair and placed in its row
* W/L 0.84 puts them near 0.3 V overdrive, so vcmref leaves the latch pair about
* 0.2 V of overdrive at every corner (nfet tables, L 0.5, gm/ID 5)
xtrack1 vcmref vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrack2 vcmref vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense pair, pseudo-differential, matched to the tracking diodes (10 uA each at balance)
xsensep sense outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensem sense outm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense mirror, I_S into vcmc, in PMOS units of 2/0.15 (10 uA each at balance)
* Sized as the load-bias diode, so sense and vcmc sit at one level. L 0.15 keeps the
* fast path's poles near 1 GHz; the slow path takes up the static error this L costs.
xsdiode1 sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdiode2 sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscopy1 vcmc sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscopy2 vcmc sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference pair on vcmref, sinks the I_T share at vcmc
* With the outputs at vcmref it draws exactly the sense current, so vcmref sets the target.
xrefp vcmc vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefm vcmc vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I_L0 share, 20 uA from vbn, as the bias diode; V_dsat near 70 mV fits under vcmc at 0.34 V (ss, 1.5 V, 0 C)
xsink vcmc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=5.57 pd=33.2 ps=39.7

* load-bias diode, carries I_L0 + I_R - I_S; 5 uA/um, gm/ID 10 (pfet tables, tt, L 0.15)
xldiode1 vcmc vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldiode2 vcmc vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow path, integrates the linear common mode at outmid against vcmref on vbp
* The midpoint pair and its diode copy the sense branch, so at balance the copy and the
* reference device carry one unit each and every compared pair sees its partner's drain
* voltage. Sensing the midpoint keeps the integrator right when one output is cut off
* after a deep droop, where the square-law pair reads the common mode far too high.
xmidp msense outmid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmidm msense outmid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdiode1 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdiode2 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicopy vbp msense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref vbp vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating capacitor, 0.3 pF of MIM; puts the slow path's zero near 150 MHz (estimate)
* A MOS gate here sat near 0.39 V at ss, 1.5 V, 0 C, under its threshold, and gave half its value.
* A larger capacitor leaves the square-law error of a 50 mV input in place for many
* cycles after the input returns (77 mV at 4 pF, 33 mV at 0.5 pF, ss, 100 C).
* On vdda, the fixed loads' source, so a supply step leaves their V_SG in place.
xicap vbp vdda sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

.ends cmfb
