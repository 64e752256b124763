# clock tree
# The block is 60 um across and runs at 10 MHz, so one root buffer drives the free-running
# registers and the two clock gates, and each gate drives its own registers. The tree builder
# puts an H-tree of three buffers on every clock net, and more to balance the gated branches
# against the rest. On the first layout with clock gates the clock network took 7.5 uW, more
# than the 30 registers it fed.
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_2 -buffer_name clkbuf_root -net_name clk_root
set_cts_config -skip_nets clk

# the builder leaves the clocks ideal when it builds nothing, and hold repair needs them propagated
set_propagated_clock [all_clocks]
