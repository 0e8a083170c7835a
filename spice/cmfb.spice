* romslice common-mode feedback: tracking diodes, sense pair, load-bias diode at vcmc
.subckt cmfb outp outm outmid vcmc vbp vcmref vbn vdda vssa

* tracking current I_T = 20 uA, from vbn through a PMOS mirror
* feed as the bias diode (nfet tables, tt, L 1, gm/ID 19), two fingers of 16 as the tail's
* PMOS at 2 uA/um, gm/ID 10 (pfet tables, tt, L 0.5), which leaves 0.5 V across the copy at
* ss, 1.5 V, 0 C; diode and copy are the same five fingers of 2, so the 1:1 ratio holds
xtfeed1 tfeed vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtfeed2 tfeed vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xtdiode1 tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.65 pd=2.36 ps=4.65
xtdiode2 tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtdiode3 tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtdiode4 tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtdiode5 tfeed tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.65 as=0.36 pd=4.65 ps=2.36
xtcopy1 vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.65 pd=2.36 ps=4.65
xtcopy2 vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtcopy3 vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtcopy4 vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.36 as=0.36 pd=2.36 ps=2.36
xtcopy5 vcmref tfeed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.65 as=0.36 pd=4.65 ps=2.36

* tracking diodes, I_T/2 each, same L as the input pair and placed in its row
* W/L 0.84 puts them near 0.3 V overdrive, so vcmref leaves the latch pair about
* 0.2 V of overdrive at every corner (nfet tables, L 0.5, gm/ID 5)
* Kept at 0.42/0.5: their mismatch moves vcmref, the target that the outputs follow, by
* about 11 mV of sigma; a wider diode at the same I_T would lower vcmref with it.
xtrack1 vcmref vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xtrack2 vcmref vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1365 as=0.1365 pd=1.49 ps=1.49

* sense pair, pseudo-differential, matched to the tracking diodes (10 uA each at balance)
xsensep sense outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.1365 pd=0.78 ps=1.49
xsensem sense outm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78

* sense mirror, I_S into vcmc, in PMOS units of 2/0.15 (10 uA each at balance)
* Sized as the load-bias diode, so sense and vcmc sit at one level. L 0.15 keeps the
* fast path's poles near 1 GHz; the slow path takes up the static error this L costs.
xsdiode1 sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xsdiode2 sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xscopy1 vcmc sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.36 pd=2.36 ps=2.36
xscopy2 vcmc sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.65 as=0.36 pd=4.65 ps=2.36

* reference pair on vcmref, sinks the I_T share at vcmc
* With the outputs at vcmref it draws exactly the sense current, so vcmref sets the target.
xrefp vcmc vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xrefm vcmc vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.1365 pd=0.78 ps=1.49

* I_L0 share, 20 uA from vbn, as the bias diode; V_dsat near 70 mV fits under vcmc at 0.34 V (ss, 1.5 V, 0 C)
* four fingers of 8, in the 7 um and wider bin of the tail's and the feed's fingers of 16
xsink1 vcmc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.44 as=2.6 pd=8.36 ps=16.65
xsink2 vcmc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.44 as=1.44 pd=8.36 ps=8.36
xsink3 vcmc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.44 as=1.44 pd=8.36 ps=8.36
xsink4 vcmc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1.44 as=2.6 pd=8.36 ps=16.65

* load-bias diode, carries I_L0 + I_R - I_S; 5 uA/um, gm/ID 10 (pfet tables, tt, L 0.15)
xldiode1 vcmc vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.65 as=0.36 pd=4.65 ps=2.36
xldiode2 vcmc vcmc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.65 pd=2.36 ps=4.65

* slow path, integrates the linear common mode at outmid against vcmref on vbp
* At balance the copy carries half the midpoint pair's current into the reference device,
* and every compared pair sees its partner's drain voltage. Sensing the midpoint keeps the
* integrator right when one output is cut off after a deep droop, where the square-law
* pair reads the common mode far too high.
* These devices set the static common mode under mismatch, and they load outmid and vbp
* only, so they are sized for area. At 0.42/0.5 they gave 28 mV of sigma over 20 samples.
* midpoint pair and reference, 0.7/1: threshold sigma 6 mV against 16 mV at 0.42/0.5.
* L 1 lowers the threshold by 40 mV at vcmref (nfet tables, ss, L 1 against L 0.5), so
* V_dsat rises to about 0.28 V and the reference keeps 58 to 66 mV over vbp at ss, 1.5 V, 0 C;
* L 2 would not fit. W 0.7 holds the reference near 9 uA, which sets the slow loop's gain.
* The reference is 0.725 wide, 3.6% more current than a side of the pair, so the integrator
* holds outmid 2 to 7 mV above vcmref at DC (clock low, five corners). The latch's kick moves the
* common mode sampled before the edge 12 mV under the cycle's average at tt and ff and 7 to 12 mV
* over it at ss, and this width centres that spread; at 0.75 ss, 1.5 V, 100 C sampled 32 mV.
* Wider or longer devices for matching cost the slow loop's margin or the reference's headroom.
xmidp msense outmid vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.126 as=0.2275 pd=1.06 ps=2.05
xmidm msense outmid vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.126 as=0.2275 pd=1.06 ps=2.05
* midpoint diode and copy, 8 and 4 fingers of 4/0.5: L 0.5 halves the current mismatch
* of L 0.25 at one current, and 0.6 uA/um (gm/ID near 14, pfet tables, ss, L 0.5) keeps
* V_SG near 1.1 V, so msense leaves the midpoint pair 120 mV at ss, 1.5 V, 0 C.
* Larger devices pull the msense pole towards the slow loop's crossing (margin 62.5 deg).
xmdiode1 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=1.3 pd=4.36 ps=8.65
xmdiode2 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode3 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode4 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode5 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode6 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode7 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xmdiode8 msense msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xicopy1 vbp msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xicopy2 vbp msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xicopy3 vbp msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=0.72 pd=4.36 ps=4.36
xicopy4 vbp msense vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.72 as=1.3 pd=4.36 ps=8.65
xiref vbp vcmref vssa vssa sky130_fd_pr__nfet_01v8 w=0.725 l=1 ad=0.2356 as=0.2356 pd=2.1 ps=2.1

* integrating capacitor, 0.45 pF of MIM
* At 0.3 pF the integrator followed the common-mode overshoot when the preamplifier left
* saturation after a 1.95 V rail, pushed vbp 56 mV up and left the outputs at 0.78 V at the
* next edge, where the StrongARM pair nearly turns off (first decision 1.5 ns after the edge,
* ss, 1.5 V, 0 C, res and cap low, extracted core); 0.45 pF gave 0.96 ns there.
* A MOS gate here sat near 0.39 V at ss, 1.5 V, 0 C, under its threshold, and gave half its value.
* A larger capacitor leaves the square-law error of a 50 mV input in place for many
* cycles after the input returns (77 mV at 4 pF, 33 mV at 0.5 pF, ss, 100 C).
* On vdda, the fixed loads' source, so a supply step leaves their V_SG in place.
xicap vbp vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends cmfb
