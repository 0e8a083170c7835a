romslice headroom bench: least |V_DS| - |V_DSAT| of the preamplifier and CMFB devices, clock low, at +-10 mV
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap

* rail 10 mV above the threshold at the tap, moved below it for the second point
vrail vrail 0 {vtrip+0.01/0.55}

* clock low, latch in reset
vclk clks 0 0
rclk clks clk 200

.csparam rail_below={vtrip-0.01/0.55}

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

.control
set num_threads=1

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the run instead of reading an unsettled bias.
optran 1 1 1 0 10u 0

* every device that must stay saturated; MOS capacitors have no V_DS and are left out.
* The fingers of one device share all four nets, so its first finger stands for it.
set nfets = ( xpreamp.xtail1 xpreamp.xinp1 xpreamp.xinm1 xcmfb.xtfeed1 xcmfb.xsensep xcmfb.xsensem xcmfb.xrefp xcmfb.xrefm xcmfb.xsink1 xcmfb.xmidp xcmfb.xmidm xcmfb.xiref )
set pfets = ( xpreamp.xfixp1 xpreamp.xfixm1 xpreamp.xctlp1 xpreamp.xctlm1 xcmfb.xtcopy1 xcmfb.xscopy1 xcmfb.xscopy2 xcmfb.xicopy1 )

let margin_mv = 1e99
set worst = none
foreach point above below
  op
  foreach device $nfets
    let margin = 1000*(abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < margin_mv
      let margin_mv = margin
      set worst = "$device $point"
    end
  end
  foreach device $pfets
    let margin = 1000*(abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < margin_mv
      let margin_mv = margin
      set worst = "$device $point"
    end
  end
  alter vrail dc = $&rail_below
end

echo "least margin at $worst"
if abs(margin_mv) < 1e30
  print margin_mv
else
  echo "error: no margin read"
  quit 1
end
.endc
.end
