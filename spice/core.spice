* romslice core: preamplifier, common-mode feedback and StrongARM latch (the drawn cell)
.subckt core inp inm clk vbn droop_n clear_n outp outm vcmref vdda vssa
xpreamp inp inm outp outm outmid vcmc vbp vbn vdda vssa preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda vssa cmfb
xlatch clk outp outm droop_n clear_n vdda vssa strongarm
.ends core
