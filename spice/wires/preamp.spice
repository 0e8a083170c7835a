* wire loads of the preamplifier's nets, for benches built on the core's schematic sub-blocks
* The drawn core gets its own from the extraction, so these stay out of the core's netlist.
* Nets inside the block are reached through the instance name xpreamp.
cw_outp outp 0 5f
cw_outm outm 0 5f
cw_tail xpreamp.tail 0 3f
