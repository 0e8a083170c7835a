* romslice core: preamplifier, common-mode feedback and StrongARM latch (the drawn cell)
.subckt core inp inm clk vbn en droop_n clear_n outp outm vcmref vdda vssa
xpreamp inp inm outp outm outmid vcmc vbp vbn vdda vssa preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda vssa cmfb
xlatch clk outp outm droop_n clear_n vdda vssa strongarm

* en buffers on vdda
* L 1 keeps the input PMOS off when en sits at a vccd below vdda
xeninvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xeninvn en_n en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xenbufp en_b en_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xenbufn en_b en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.0756 pd=1.49 ps=0.78

* power-down: outmid to vssa, which takes outp and outm down through the load halves, and
* both load gates to vdda
* Minimum devices, because they hang on nodes of the loop. The pull-down adds about 0.3 fF at
* outmid and leaks picoamperes there while en is high (nfet tables, ff, L 0.15).
* vcmc gets its own pull-up: left to the load-bias diode it creeps up on the sinks' leakage, and
* 200 ns after en fell the controlled loads still carried 1.3 uA into the grounded outputs at tt.
xoutoff outmid en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xvbpoff vbp en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xvcmcoff vcmc en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49

* wake-up aid for vbp: while outmid sits well under vcmref, a copy of the bias diode pulls vbp
* down beside the integrator's own 10 uA
* The detector is a tracking-diode device on outmid (10 uA at vcmref) against a long PMOS of 1 to
* 4 uA, so the sink lets go 0.14 to 0.24 V under vcmref (operating points at four corners) and
* the 60 mV kickback dips never reach it.
xkdetp kdet vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xkdetn kdet outmid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1365 as=0.0756 pd=1.49 ps=0.78
xkick vbp kdet ksink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xksink1 ksink vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36
xksink2 ksink vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.88 as=2.88 pd=16.36 ps=16.36

* no set before the outputs are up: droop_n held high while kdet is high
* At wake-up the outputs rise through the latch's input range in about a nanosecond. A rise inside
* a clock-high phase gave a late set on the next cycle's input (ff, 1.5 V, 0 C and tt, 1.5 V,
* 100 C, passives high). Held high, droop_n lets clear_n win every evaluation until the hold lets
* go. Two fingers of 1 um share their drain on droop_n: twice the drive of one 1 um device, which
* let droop_n fall to 0.16 V against a 90 mV input at ff, 1.95 V, 0 C and gave a set on the next
* cycle's input, with the same drain junction, so the latch node is no slower. A single 2 um device
* held droop_n but slowed the 1 mV check decisions at ss, 1.5 V, 0 C past the clock's fall.
xholdinvp hold_n kdet vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xholdinvn hold_n kdet vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xhold1 droop_n hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.18 as=0.325 pd=1.36 ps=2.65
xhold2 droop_n hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.18 as=0.325 pd=1.36 ps=2.65
* the same drains on clear_n, always off, so both latch nodes carry one load
xholddummy1 clear_n vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.18 as=0.325 pd=1.36 ps=2.65
xholddummy2 clear_n vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.18 as=0.325 pd=1.36 ps=2.65
.ends core
