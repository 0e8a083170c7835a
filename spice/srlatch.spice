* NAND SR latch on the StrongARM outputs, with an inverter on each pin

.subckt srlatch droop_n clear_n en flag flag_n vdda vssa

* The StrongARM input drives the wide NMOS at the bottom of each stack. A strong NMOS pulls the
* switching level well below the dip that both StrongARM outputs share early in evaluation. At the
* bottom, its gate capacitance no longer depends on the latch state, which gave about 11 mV of
* hysteresis at the StrongARM input when it sat at the top.

* input buffers
* Two inverters on each StrongARM output, so the NAND gates load droop_n and clear_n the same
* whatever the latch holds. Straight on the pins, the gate about to flip fed its output swing back
* through its input devices into the one StrongARM output that had to fall, which held the
* previous decision against inputs of up to 0.37 mV at ss, 1.5 V, 0 C and 0.66 mV at ff,
* 1.5 V, 100 C (vtap - vref, code 64, ramps of 0.02 mV a clock).
xbufdroopp droop_b droop_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufdroopn droop_b droop_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufsetp set_n droop_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufsetn set_n droop_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufclearp clear_b clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufclearn clear_b clear_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufresetp reset_n clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufresetn reset_n clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* set gate, state = NAND(droop_n, state_n)
* Straight on droop_n and clear_n, 3 um gates took the StrongARM time constant from 166 to 208 ps
* at ss, 1.5 V, 0 C (latch bench), while the channel delay there fell from 0.81 ns (2 um gates,
* 6/3 stages) to 0.77 ns; the buffers now carry that load.
* W 6 gives 330 uA into state, about 25 fF with the output stage's gate, so 90% in about 0.1 ns at ss 0 C
* (pfet tables, ss, L 0.15, VGS 1.5 gives 55 uA/um). With 3 um, the first check decision after a
* search, 1 mV from the calibration point, reached 90% 1.241 ns after the edge at ss, 1.5 V, 0 C with
* the passives low, 9 ps before the clock falls; 4, 5 and 6 um gave 1.212, 1.197 and 1.185 ns
* (calibrate bench, extracted core). Its set_n input comes from the buffer, so its switching level
* matters little.
xsetp state set_n vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum, it only holds state high
xsetholdp state state_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W 3, as first sized against a 3 um PMOS for a 0.68 V switching level at ss 0 C (nfet tables, ss, L 0.15, gm/ID 17 at VGS 0.8)
xsetn set_stack set_n vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W 3 speeds the fall of state, which the opposite output stage waits for (channel at ss, 1.5 V, 0 C
* with 6/3 stages on 2 um gates: 0.81 ns at W 2, against 0.83 ns with W 1). The check decision above
* was measured with W 3 beside the 4, 5 and 6 um PMOS only; beside the 3 um PMOS, W 3 gave 1.246 ns
* against 1.241 ns at W 2, so the wider pull-up, not this device, brought the decision in
xsetholdn state state_n set_stack vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clear gate, state_n = NAND(clear_n, state), sized as the set gate
xclearp state_n reset_n vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclearholdp state_n state vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn clear_stack reset_n vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclearholdn state_n state clear_stack vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stages, each from the opposite node, so flag = state and flag_n = state_n
* W 8 and 4 drive 51 fF by 90% of the swing in about 0.2 ns at ss 0 C (pfet tables, ss, L 0.15, VGS 1.5 gives 55 uA/um).
* In the channel at ss, 1.5 V, 0 C, 4/2 and 6/3 stages on 2 um gates gave 0.86 and 0.82 ns, 8/4 on
* 2 um gates 0.83 ns, and 8/4 on these 3 um gates 0.77 ns.
xflagp flag state_n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflagn flag state_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflagnp flag_n state vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflagnn flag_n state vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clear: en low holds state at 0, state_n follows to 1 through the clear gate,
* so flag is 0 and flag_n 1
* minimum inverter, en comes from vccd and only sets the clear
xeninvp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeninvn en_n en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W 2 held state low against a full droop_n pulse through a 3 um set PMOS (ff, 1.95 V, 100 C), where
* 1 um let flag rise to 1.96 V; W 4 keeps that ratio against the 6 um set PMOS
xclear state en_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
cw_state state vssa 0.5f
cw_state_n state_n vssa 0.5f
cw_flag flag vssa 1f
cw_flag_n flag_n vssa 1f

.ends srlatch
