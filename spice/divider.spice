* romslice divider: 20 res_high_po units of 2 kOhm, 9 over 11
.subckt divider vrail vtap vssa

* units 1.41 x 7.5 um give 2.0 kOhm at tt (2.24 k at res high); the width keeps the
* head mismatch (6.3 %/sqrt(w)) to a 1.6 mV share of the offset while the chain stays
* inside the tap's 40 fF budget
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

* wire load estimate
cw_vtap vtap vssa 3f
.ends divider
