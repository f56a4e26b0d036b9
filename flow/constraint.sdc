# wurtap_top timing constraints

# early changes no sooner than this after clk's rising edge at the clk pin, and no later than this
# before the next one, in ns (detector bench at 400 MHz, the worst of five corners:
# early_clk_skew_after_ps at ss and early_clk_skew_ps at ff)
set early_change_after 1.085
set early_change_before 1.344

source /opt/signoff/sdc.tcl

set period 10.0
set pclk_period 10.0

# Clocks
create_clock -name clk -period $period [get_ports clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set segment_outputs [get_ports {line_enable sel_a[*] sel_b[*] blend[*] slave_sel_a[*] slave_sel_b[*] slave_blend[*] detector_select_slave}]
set resets [get_ports {rst_n presetn}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports {clk pclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 $bus_outputs
# Each code bit runs across the analog block to a select gate in every segment of its line
set_load 0.03 $segment_outputs

# Register port, from and to an SoC bus on pclk
# The bus takes 30 % of the period each way, which leaves 40 % for pready, pslverr and the read
# data that are decoded from the address within the access cycle.
set bus_clock [at_mean_arrival pclk]
set_input_delay {*}$bus_clock -max 3.0 $bus_inputs
set_input_delay {*}$bus_clock -min 0.0 $bus_inputs
set_output_delay {*}$bus_clock -max 3.0 $bus_outputs
set_output_delay {*}$bus_clock -min 0.0 $bus_outputs

# Segment selects, with half the logic cycle left for the route across the analog block
set logic_clock [at_mean_arrival clk]
set_output_delay {*}$logic_clock -max 5.0 $segment_outputs
set_output_delay {*}$logic_clock -min 0.0 $segment_outputs

# early is timed from the clk pin itself, not from the mean arrival at the registers, because
# that is where the detector bench measures it. It changes every strobe period, so its window of
# changes spans the logic period but for the two margins around the edge.
if {$early_change_after <= 0 || $early_change_before <= 0} {
  error "early must hold across the clk edge"
}
set_input_delay -clock clk -max [expr {$period - $early_change_before}] [get_ports early]
set_input_delay -clock clk -min $early_change_after [get_ports early]

# Crossings between clk and pclk are two-flop synchronisers and a request and acknowledge
# handshake, so they keep no hold check and a datapath-only bound of half the faster period. The
# handshake's word is then settled before its synchronised request loads it.
set crossing_ns [expr {0.5 * min($period, $pclk_period)}]
set_max_delay -ignore_clock_latency $crossing_ns -from [get_clocks clk] -to [get_clocks pclk]
set_max_delay -ignore_clock_latency $crossing_ns -from [get_clocks pclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk]

# Both resets are asserted asynchronously and released through their own domain's synchroniser,
# so they too keep only a datapath bound.
set_max_delay -ignore_clock_latency $crossing_ns -from $resets
set_false_path -hold -from $resets
