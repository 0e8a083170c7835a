* wire loads of the StrongARM latch's nets, for benches built on the core's schematic sub-blocks
* Totals of the core's C-only extraction (make pex), coupling included, each put to ground.
* Nets inside the block are reached through the instance name xlatch.
cw_clk clk 0 4.5f
cw_latch_tail xlatch.tail 0 3.0f
cw_drain_p xlatch.drain_p 0 3.7f
cw_drain_m xlatch.drain_m 0 3.7f
cw_droop_n droop_n 0 6.6f
cw_clear_n clear_n 0 6.6f
