* romslice bias: input diode on ibias, filtered gate line to vbn, power-down and wake-up
.subckt bias ibias en vbn vdda vssa

* input diode, 20 uA; L 1 for matching with the 10x tail, 0.63 uA/um, gm/ID 19
* (nfet tables, tt, L 1), the tail's density so the tail can run with a low V_dsat
xdiode ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=5.57 pd=33.2 ps=39.7

* gate filter, about 20 kOhm and 0.4 pF (8 ns)
* Keeps the clock kickback on the tail's gate from reaching the pin and the other mirrors.
xfilter ibias vbn vssa sky130_fd_pr__res_high_po w=0.35 l=22
xcap vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* en buffers on vdda
* L 1 keeps the input PMOS off when en sits at a vccd below vdda
xeninvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeninvn en_n en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbufp en_b en_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbufn en_b en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down, vbn to vssa; about 100 uA at ss, 1.5 V empties the 2.9 pF of mirror gates in
* about 20 ns (nfet tables, ss, L 0.15, VGS 1.5 gives 250 uA/um)
xoff vbn en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Wake-up. ibias alone needs about 80 ns to charge the mirror gates to 0.65 V, and the filter
* another 50 ns time constant on top. For the first tens of nanoseconds after en rises a boost
* adds its current at the diode, and the filter is bypassed, so the diode itself clamps and then
* settles vbn (C/gm near 7 ns).

* timing, two RC sections from en_b: 46 kOhm with 0.29 pF, 69 kOhm with 0.65 pF
* The boost ends as wake1 passes an inverter, 10 to 26 ns after en rises, and the bypass as wake2
* passes the NOR, 26 to 64 ns after, over the five corners (bias alone with its mirrors). en low
* empties both at once, so a short power-down still gives a whole wake-up.
xdelay1 en_b wake1 vssa sky130_fd_pr__res_high_po w=0.35 l=44
xdcap1 wake1 vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdelay2 en_b wake2 vssa sky130_fd_pr__res_high_po w=0.35 l=66
xdcap2 wake2 vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xreset1 wake1 en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset2 wake2 en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost into the diode while en is high and wake1 is still low
xw1invp wake1_n wake1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1invn wake1_n wake1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1bufp boost_off wake1_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1bufn boost_off wake1_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch, deep in triode at the boost current
xboosten boost en_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 83 uA at ss, 1.5 V, 0 C, which brings vbn up within the boost there (pfet tables, ss, L 1,
* 6.9 uA/um at full gate drive), and about 200 uA at ff and 1.95 V. The excess at the fast
* corners lifts the diode by up to 0.13 V, and vbn settles back through the bypass.
xboost ibias boost_off boost vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* filter bypass while en is high and wake2 is still low, NOR2 of en_n and wake2
xbypnora bypn1 en_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbypnorb bypass wake2 bypn1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbypnorc bypass en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypnord bypass wake2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2.3 kOhm at ss, 1.5 V, 0 C with its source at 0.65 V and 0.5 kOhm at tt (operating point); L 0.5
* keeps the threshold under the 0.85 V of gate drive that is left there
xbypass ibias bypass vbn vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
cw_vbn vbn vssa 5f
.ends bias
