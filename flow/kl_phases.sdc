current_design kl_phases

# CLOCK
# The flops of the reset synchroniser are the only registers, and they capture as P2 rises.
# Their clock comes out of the non-overlap latch, a loop that the clock tree builder cannot
# follow from CLK (it stopped on signal 11), so the clock is defined at their own buffer.
create_clock -name sync_clock -period 500 [get_pins u_sync_clock/X]
set_clock_transition 0.2 [get_clocks sync_clock]

# The non-overlap latch is a loop by design. It is timed open at the NOR inputs that take the
# other phase back, whose delay is the gap that the phase bench measures at the switch gates.
set_disable_timing [get_pins u_start1/B]
set_disable_timing [get_pins u_start2/B]

# RST_N is asynchronous, and the two flops are what make its release safe.
set_false_path -from [get_ports rst_n]
set_input_transition 1.0 [get_ports {clk rst_n}]

# LOADS
# Each phase line carries 2 pF of switch gates and each reset line 1 pF, with the wiring of
# the four integrators.
set_load 2.0 [get_ports {p1 p1n p1e p1en p2 p2n p2e p2en}]
set_load 1.0 [get_ports {rst rstn}]
