romslice channel bench with 10 fF more on each preamplifier output, the wiring margin of the common mode
.include benches/parts/channel.inc

* wiring margin
cmargin_p xdut.outp 0 10f
cmargin_m xdut.outm 0 10f
.end
