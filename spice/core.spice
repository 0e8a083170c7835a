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
* go. W 2 beats the latch's pull-down through a whole evaluation at ff, 1.95 V, 0 C, where 1 um let
* droop_n fall to 0.16 V against a 90 mV input and gave a set on the next cycle's input (1.56 V at 2 um).
xholdinvp hold_n kdet vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xholdinvn hold_n kdet vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.49 ps=1.49
xhold droop_n hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.65 as=0.65 pd=4.65 ps=4.65
* the same drain on clear_n, always off, so both latch nodes carry one load
xholddummy clear_n vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.65 as=0.65 pd=4.65 ps=4.65
.ends core
