* romslice divider: 20 res_high_po units of 2 kOhm, 9 over 11, compensated by a MIM across each section
.subckt divider vrail vtap vssa

* units 1.41 x 7.5 um give 2.0 kOhm at tt (2.24 k at res high); the width keeps the
* head mismatch (6.3 %/sqrt(w)) to about 1.7 mV sigma at the tap
xu1 vrail n1 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu2 n1 n2 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu3 n2 n3 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu4 n3 n4 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu5 n4 n5 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu6 n5 n6 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu7 n6 n7 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu8 n7 n8 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu9 n8 vtap vssa sky130_fd_pr__res_high_po w=1.41 l=7.5

xu10 vtap n10 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu11 n10 n11 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu12 n11 n12 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu13 n12 n13 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu14 n13 n14 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu15 n14 n15 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu16 n15 n16 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu17 n16 n17 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu18 n17 n18 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu19 n18 n19 vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xu20 n19 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=7.5

* compensation, C_top R_top = (C_bot + C_tap) R_bot, so fast edges divide by 0.55 as well
* C_tap is about 155 fF at tt (preamplifier input with vref on its MIM, the units' ends, the
* wire), read back from the fast ratio in rail_step. C_bot of about 8 C_tap keeps that ratio within
* 0.4% of 0.55 at both cap corners, where the MIMs move by about 12% and C_tap does not.
* Top plates (c0) on vtap, so the bottom plates' substrate capacitance lands on vrail and vssa.
* 1.66 pF at tt, 11/9 of (C_bot + C_tap)
xctop vtap vrail sky130_fd_pr__cap_mim_m3_1 w=28 l=29.3
* 1.20 pF at tt
xcbot vtap vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=21.2

* wire load estimate
cw_vtap vtap vssa 3f
.ends divider
