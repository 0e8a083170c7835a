* NAND SR latch on the StrongARM outputs

.subckt srlatch droop_n clear_n en flag flag_n vdda vssa

* The StrongARM input drives the wide NMOS at the bottom of each stack. A strong NMOS pulls the
* switching level well below the dip that both StrongARM outputs share early in evaluation. At the
* bottom, its gate capacitance no longer depends on the latch state, which gave about 11 mV of
* hysteresis at the StrongARM input when it sat at the top.

* set gate, flag = NAND(droop_n, flag_n)
* W 2 takes flag and its 10 fF load to 90% about 0.25 ns after droop_n passes the switching level at ss 0 C (pfet tables, ss, L 0.15, VGS 1.5 gives 55 uA/um)
xsetp flag droop_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, it only holds flag high
xsetholdp flag flag_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W 2 against the 2 um PMOS puts the switching level at 0.68 V at ss 0 C (nfet tables, ss, L 0.15, gm/ID 17 at VGS 0.8)
xsetn set_stack droop_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 1 keeps down the load that the stack node adds to flag while flag rises
xsetholdn flag flag_n set_stack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear gate, flag_n = NAND(clear_n, flag), sized as the set gate
xclearp flag_n clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearholdp flag_n flag vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn clear_stack clear_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearholdn flag_n flag clear_stack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clear: en low holds flag at 0, and flag_n follows to 1 through the clear gate
* minimum inverter, en comes from vccd and only sets the clear
xeninvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeninvn en_n en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W 1 overrides the 0.42 um hold PMOS of the set gate
xclear flag en_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw_flag flag vssa 1f
cw_flag_n flag_n vssa 1f

.ends srlatch
