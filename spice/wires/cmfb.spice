* wire loads of the common-mode feedback's nets, for benches built on the core's schematic sub-blocks
* The drawn core gets its own from the extraction, so these stay out of the core's netlist.
* Nets inside the block are reached through the instance name xcmfb.
cw_vcmc vcmc 0 2f
cw_sense xcmfb.sense 0 2f
cw_msense xcmfb.msense 0 2f
cw_vcmref vcmref 0 2f
