romslice CMFB tracking bench: the output common mode follows vcmref when vcmref is moved
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap
vrail vrail 0 {vtrip}
vclk clk 0 0

xdivider vrail vtap 0 divider
xbias ibias en vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc vbp vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xtrim outp outm t0 t1 t2 t3 t4 t5 t6 vbn vdda 0 trimdac
.include benches/parts/inputs.inc
xlatch clk outp outm droop_n clear_n vdda 0 strongarm
.include spice/wires/preamp.spice
.include spice/wires/cmfb.spice
.include spice/wires/strongarm.spice

* moves vcmref by about 20 mV through the tracking diodes
ishift vdda vcmref dc 0

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
alter ishift dc=3u
op
let shift_mv = 1000*(op2.v(vcmref) - op1.v(vcmref))
print shift_mv
if abs(shift_mv) < 5
  echo "error: vcmref moved by less than 5 mV"
  quit 1
end
let cm_shift_mv = 500*(op2.v(outp) + op2.v(outm) - op1.v(outp) - op1.v(outm))
let cmfb_track = cm_shift_mv/shift_mv
print cmfb_track
.endc
.end
