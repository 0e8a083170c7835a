* StrongARM latch for the romslice threshold channel

.subckt strongarm clk inp inm droop_n clear_n vdda vssa

* tail switch
* W 4 holds the tail near 50 mV at 250 uA, so the pair keeps its full drive (nfet tables, ss, L 0.15, VGS 1.5 gives 250 uA/um)
* Two fingers of 2, one each side of the clock's centre line. At 2 um they sit in the kit's
* 1 to 3 um bin, with a threshold 28 mV above a single 4 um device; the drawn core has them so.
xtail1 tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.65 as=0.36 pd=4.65 ps=2.36
xtail2 tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.65 as=0.36 pd=4.65 ps=2.36

* input pair
* L 0.15 for speed; W 3.5 starts evaluation near gm/ID 8 at 125 to 145 uA a side (nfet tables, ss, L 0.15, gm/ID 8 gives 39 uA/um); kickback stays under 3 fC
xinp drain_p inp tail vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.137 as=1.137 pd=7.65 ps=7.65
* matches xinp
xinm drain_m inm tail vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.137 as=1.137 pd=7.65 ps=7.65

* cross-coupled inverters
* W 2 regenerates near gm/ID 9 on 40 to 60 uA (nfet tables, ss, L 0.15, gm/ID 10 gives 27 uA/um)
xlatchnp droop_n clear_n drain_p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.65 as=0.65 pd=4.65 ps=4.65
* matches xlatchnp
xlatchnm clear_n droop_n drain_m vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.65 as=0.65 pd=4.65 ps=4.65
* W 1.5 restores the losing output; at ss 0 C it stays off until the outputs split (pfet tables, ss, L 0.15, vth 0.87)
xlatchpp droop_n clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4875 as=0.27 pd=3.65 ps=1.86
* matches xlatchpp
xlatchpm clear_n droop_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4875 as=0.27 pd=3.65 ps=1.86

* reset
* W 0.7 brings the output back to 90% in 0.42 ns at ss 0 C, inside the 1.25 ns low phase (pfet tables, ss, L 0.15, VGS 1.5 gives 55 uA/um)
xresetp droop_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2275 as=0.126 pd=2.05 ps=1.06
xresetm clear_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2275 as=0.126 pd=2.05 ps=1.06
* same size, so both pair drains start every cycle from vdda and no decision is carried over
xresetdp drain_p clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2275 as=0.126 pd=2.05 ps=1.06
xresetdm drain_m clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2275 as=0.126 pd=2.05 ps=1.06


.ends strongarm
