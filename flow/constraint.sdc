# ----------------------------------------------------------------------------
# constraint.sdc    kitspan_ctrl timing, ps and fF
# ----------------------------------------------------------------------------
current_design kitspan_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# fb is set a third above the 940 MHz of band 7 at vdd/2, N = 10, ff and
# 100 C, the fastest count that the band search can make.
set ref_period 4000
set fb_period  800

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb  -period $fb_period  [get_ports fb]
set_clock_uncertainty 20 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]

set_input_delay  -max [expr 0.4 * $ref_period]  -clock ref $bus_inputs
set_input_delay  -min [expr 0.05 * $ref_period] -clock ref $bus_inputs
set_output_delay -max [expr 0.4 * $ref_period]  -clock ref [all_outputs]
set_output_delay -min 0                         -clock ref [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# narrow comes from the detector at any time and is sampled by two flops
set_false_path -from [get_ports narrow]

# rst_n is released into the fb domain through that domain's own two flops
set_false_path -from [get_ports rst_n] -to [get_clocks fb]

# Gray count into two flops: skew across its bits within one fb period
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
