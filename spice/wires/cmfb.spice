* wire loads of the common-mode feedback's nets, for benches built on the core's schematic sub-blocks
* Totals of the core's C-only extraction (make pex), coupling included, each put to ground.
* Nets inside the block are reached through the instance name xcmfb.
cw_vcmc vcmc 0 14.1f
cw_vbp vbp 0 37.6f
cw_vcmref vcmref 0 22.2f
cw_sense xcmfb.sense 0 7.6f
cw_msense xcmfb.msense 0 10.3f
cw_tfeed xcmfb.tfeed 0 25.3f
