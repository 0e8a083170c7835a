romslice divider bench: tap ratio error and settling of a 20 mV tap step into the preamplifier
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice


vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap

* rail steps by +20 mV at the tap, 0.1 ns into the run
vrail vrail 0 pwl(0 {vtrip} 0.1n {vtrip} 0.15n {vtrip+0.02/0.55})

xdivider vrail vtap 0 divider
xbias ibias en vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc vbp vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xtrim outp outm t0 t1 t2 t3 t4 t5 t6 vbn vdda 0 trimdac
.include benches/parts/inputs.inc
.include spice/wires/preamp.spice
.include spice/wires/cmfb.spice

.control
set num_threads=1
op
let tap_error_mv = 1000*(v(vtap)/v(vrail) - 0.55)*v(vrail)
print tap_error_mv

* settling to 1 mV of the final tap, the time counted from the rail step
tran 2p 6n
let final = v(vtap)[length(v(vtap))-1]
let miss = abs(v(vtap) - final)
let settled = 1e99
meas tran settled when miss=1m fall=last
if abs(settled) < 1e30
  let tap_settle_ns = (settled - 0.1n)*1e9
  print tap_settle_ns
else
  echo "error: the tap never came within 1 mV of its final value"
  quit 1
end
.endc
.end
