# Timing-driven placement removes buffers left by synthesis, the RTL's clock buffers among them.
set_dont_touch [get_cells {free_buffer sequence_buffer}]
