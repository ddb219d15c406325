# ctrl on ihp-sg13g2; synthesis takes its target from the first clock below
create_clock -name ref -period 10.0 [get_ports ref_clk]

# fb equals ref in lock, but a band search can run the ring at the top of its fastest band,
# 5.56 GHz at fast, and the divider chain counts up to 10% above that, so fb can reach
# 5.56 GHz x 1.1 / 24 = 255 MHz (3.93 ns), rounded down to 3.9 ns
create_clock -name fb -period 3.9 [get_ports fb]

# sclk is used from 95.5 to 98.5 MHz, timed at the fast end
create_clock -name sclk -period 10.15 [get_ports sclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {hold band[*] ndiv[*] trim0[*] trim1[*] trim2[*] trim3[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival ref]
set at_sclk [at_mean_arrival sclk]

set_input_delay {*}$at_ref -max 3.0 $apb_inputs
set_input_delay {*}$at_ref -min 0.1 $apb_inputs
set_output_delay {*}$at_ref -max 3.0 $apb_outputs
set_output_delay {*}$at_ref -min 0.0 $apb_outputs

# static controls of the analog blocks, written in ref
set_output_delay {*}$at_ref -max 2.0 $analog_outputs
set_output_delay {*}$at_ref -min 0.0 $analog_outputs

# the samplers' word is retimed on the falling edge of the sclk driver; 0.3 ns is taken
# as the sampler's slowest clock-to-q and 0.1 ns as its fastest
set_input_delay {*}$at_sclk -clock_fall -max 0.3 [get_ports {q[*]}]
set_input_delay {*}$at_sclk -clock_fall -min 0.1 [get_ports {q[*]}]

# rst_n is asynchronous and only reaches the three reset synchronisers
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings
# fb to ref is the Gray count into its synchroniser: within one fb period, so a sample sees
# at most one bit in flight
set_max_delay -ignore_clock_latency 3.9 -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# ref to sclk: request and gate through synchronisers, and the averaging code, which is
# held from before the request toggles until the reading ends
set_max_delay -ignore_clock_latency 10.15 -from [get_clocks ref] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks ref] -to [get_clocks sclk]

# sclk to ref: done and running through synchronisers, and the pair counts, which stand
# still from the sclk edge that toggles done until ref copies them two edges after its
# synchroniser has caught the toggle
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks sclk] -to [get_clocks ref]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks ref]

# the sclk and spread counts stop within three sclk cycles (31.4 ns) of the gate closing,
# and ref reads them eight cycles (80 ns) after closing it, so 20 ns is given
set_max_delay -ignore_clock_latency 20.0 -from [get_cells {hist.sclk_count* hist.spread0* hist.spread1* hist.spread2* hist.spread3*}] -to [get_clocks ref]
