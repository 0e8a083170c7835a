* wire loads of the preamplifier's nets, for benches built on the core's schematic sub-blocks
* Totals of the core's C-only extraction (make pex), coupling included, each put to ground.
* Nets inside the block are reached through the instance name xpreamp.
cw_outp outp 0 24.4f
cw_outm outm 0 25.1f
cw_outmid outmid 0 7.9f
cw_tail xpreamp.tail 0 66.7f
cw_vbn vbn 0 69.1f
