* romslice reference filter: MIM from vref to vssa behind the reference's own 10 kOhm
.subckt refcap vref vssa

* 3.6 pF in two 30 um squares (Magic draws MIMs up to 30 um a side)
* When the input pair swings from fully switched to balanced after a deep droop, its gate
* charge moves by 16 to 24 fC. With 1 pF behind 10 kOhm vref was still 12 to 22 mV off at
* the deciding edge; 3.6 pF holds it within the 10 mV overdrive at every corner.
xcap1 vref vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 vref vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends refcap
