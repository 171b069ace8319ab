# Timing constraints of pll_ctrl
current_design pll_ctrl

# Define the clocks
set ref_period 10.0
set fb_period 5.8
set msb_period 11.6

create_clock -name refclk -period $ref_period [get_ports refclk]

# Time fb at its fastest, N = 8 from the top of the ff tuning range (2.745 GHz / 2 / 8)
create_clock -name fb -period $fb_period [get_ports fb]

# Time the calcnt MSB as a 4-bit count of CK at 2.745 GHz / 2 (count_ext uses its falling edge)
create_clock -name calcnt_msb -period $msb_period [get_ports {calq[3]}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports on refclk
set io_delay [expr 0.2 * $ref_period]
set ref_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we late calq[*]}]
set ref_outputs [get_ports {reg_rdata[*] band[*] trim[*] force_on tap[*] win bias_en cal_en cal_clr lock cal_err}]
set_input_delay $io_delay -clock refclk $ref_inputs
set_output_delay $io_delay -clock refclk $ref_outputs

# Give p 3 ns from the fb edge, so the MMD cells see it settled in their control window
set_output_delay [expr $fb_period - 3.0] -clock fb [get_ports {p[*]}]

set_load 0.01 [all_outputs]

# Cut rst_n, which is asynchronous and only reaches the reset synchronizers
set_false_path -from [get_ports rst_n]

# Bound the word transfer, refclk to fb and back
# The request toggle passes two synchronizer flops, and the word is held still until the
# acknowledge returns, so bound each hop to one period of the capturing clock.
set_max_delay -ignore_clock_latency $fb_period -from [get_cells {n_transfer.request$*}] \
    -to [get_cells {n_transfer.request_sync[0]*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_cells {n_transfer.held_word*}] \
    -to [get_cells {n_transfer.target_word*}]
set_max_delay -ignore_clock_latency $ref_period -from [get_cells {n_transfer.acknowledge$*}] \
    -to [get_cells {n_transfer.acknowledge_sync[0]*}]
set_false_path -hold -from [get_clocks refclk] -to [get_cells {n_transfer.request_sync* n_transfer.target_word*}]
set_false_path -hold -from [get_clocks fb] -to [get_cells {n_transfer.acknowledge_sync*}]

# Bound the watchdog's reference count, refclk to fb
# The reference count reaches the synchronizer in Gray code. Synthesis merges its top bit with
# the binary count, so the exception names the launching clock rather than the flops.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks refclk] -to [get_cells {watchdog.gray_sync*}]
set_false_path -hold -from [get_clocks refclk] -to [get_cells {watchdog.gray_sync*}]

# Cut ref_lost_q, fb to refclk
# ref_lost_q asserts the hold synchronizer and clears the lock pin asynchronously, and
# ref_hold times the release on refclk itself.
set ref_lost [get_cells {watchdog.ref_lost_q$*}]
set_false_path -from $ref_lost -to [get_cells {ref_hold.*}]
set_false_path -from $ref_lost -to [get_ports {lock reg_rdata[*]}]

# Bound the lock detector's fb count, fb to refclk
# The fb edge count is sampled in Gray code on the falling refclk edge, so bound the skew
# between its bits to one fb period.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_cells {detector.gray_capture*}]
set_false_path -hold -from [get_clocks fb] -to [get_cells {detector.gray_capture*}]

# Bound the count domain
# refclk reads the extension and calq only two cycles after cal_en falls, while the count is
# stopped, and releases the extension's clear one refclk cycle before cal_en rises. One refclk
# period bounds both crossings.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks calcnt_msb] -to [get_cells {window.count*}]
set_false_path -hold -from [get_clocks calcnt_msb] -to [get_cells {window.count*}]
set_max_delay -ignore_clock_latency $ref_period -from [get_cells {window.cal_clr$*}] \
    -to [get_cells {count_extension.extension*}]
set_false_path -hold -from [get_clocks refclk] -to [get_cells {count_extension.extension*}]
