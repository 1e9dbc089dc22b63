# ==============================================================================
# keep_divider.tcl    keeps the buffer that carries the divided clock
# ==============================================================================

# The SDC creates clk_logic on this buffer's output, so the repair steps must
# neither remove nor resize it.
set_dont_touch [get_cells divided_buffer]
