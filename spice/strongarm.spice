* StrongARM latch for the romslice threshold channel

.subckt strongarm clk inp inm droop_n clear_n vdda vssa

* tail switch
* W 4 holds the tail near 50 mV at 250 uA, so the pair keeps its full drive (nfet tables, ss, L 0.15, VGS 1.5 gives 250 uA/um)
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* L 0.15 for speed; W 3.5 starts evaluation near gm/ID 8 at 125 to 145 uA a side (nfet tables, ss, L 0.15, gm/ID 8 gives 39 uA/um); kickback stays under 3 fC
xinp drain_p inp tail vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* matches xinp
xinm drain_m inm tail vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* cross-coupled inverters
* W 2 regenerates near gm/ID 9 on 40 to 60 uA (nfet tables, ss, L 0.15, gm/ID 10 gives 27 uA/um)
xlatchnp droop_n clear_n drain_p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xlatchnp
xlatchnm clear_n droop_n drain_m vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 1.5 restores the losing output; at ss 0 C it stays off until the outputs split (pfet tables, ss, L 0.15, vth 0.87)
xlatchpp droop_n clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matches xlatchpp
xlatchpm clear_n droop_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset
* W 0.7 brings the output back to 90% in 0.42 ns at ss 0 C, inside the 1.25 ns low phase (pfet tables, ss, L 0.15, VGS 1.5 gives 55 uA/um)
xresetp droop_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xresetm clear_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* same size, so both pair drains start every cycle from vdda and no decision is carried over
xresetdp drain_p clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xresetdm drain_m clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98


.ends strongarm
