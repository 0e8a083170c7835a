* core, extracted by Magic (a small hand-written case for tools/wires.py)
.subckt core outp outm vssa
X0 outp outm vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 outp vssa 2.5f
C1 outp outm 1e-15
C2 xpreamp_tail outm 0.5f
.ends
