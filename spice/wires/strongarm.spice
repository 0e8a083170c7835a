* wire loads of the StrongARM latch's nets, for benches built on the core's schematic sub-blocks
* The drawn core gets its own from the extraction, so these stay out of the core's netlist.
* Nets inside the block are reached through the instance name xlatch.
cw_clk clk 0 1f
cw_latch_tail xlatch.tail 0 1f
cw_drain_p xlatch.drain_p 0 0.5f
cw_drain_m xlatch.drain_m 0 0.5f
cw_droop_n droop_n 0 2f
cw_clear_n clear_n 0 2f
