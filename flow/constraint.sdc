# Times in ps and loads in fF, the asap7 library units

current_design rasvel_ctrl

set derate_pct 5
set ref_period 4000
set io_budget 800
set code_valid 1800
set word_budget 500

# ckd4 is timed at the DCO's top at the corner, 7.55 GHz at ss and 13.99 GHz at ff, higher than
# any locked ratio needs, because the band search visits those bands. The flow holds both corners
# in one session and repairs to the fast corner's period.
if { [info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) eq "slow" } {
  set ckd4_period 530
} else {
  set ckd4_period 285
}

# CLOCKS
# clk is REF inverted, so a REF rise is a falling clk edge.
create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name ckd4 -period $ckd4_period [get_ports ckd4]
set_clock_groups -asynchronous -group clk -group ckd4

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# TDC CODE
# The code is valid 1.8 ns after REF rises and is taken at REF's fall. In the ring-period modes
# the held levels are taken at REF's rise instead, and the rings may move from that edge on.
set tdc_inputs [get_ports {ph_s[*] ph_f[*] count[*] sign sat}]
set_input_delay -max $code_valid -clock clk -clock_fall $tdc_inputs
set_input_delay -min 0 -clock clk -clock_fall $tdc_inputs

# REGISTER PORT
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -max $io_budget -clock clk $register_inputs
set_input_delay -min 0 -clock clk $register_inputs
set_output_delay -max $io_budget -clock clk [get_ports {reg_rdata[*]}]
set_output_delay -min 0 -clock clk [get_ports {reg_rdata[*]}]

# WORDS TO THE ANALOG BLOCKS
# Words leave on the clk rise and must be settled at the next REF rise, half a period later,
# with time left for the kit buffers and wires to the blocks.
set words [get_ports {band[*] fine[*] mod[*] trim[*] cal[*] realign div_restart lock}]
set_output_delay -max $word_budget -clock clk -clock_fall $words
set_output_delay -min 0 -clock clk -clock_fall $words
set_output_delay -max 0 -clock ckd4 [get_ports frac]
set_output_delay -min 0 -clock ckd4 [get_ports frac]

# RESET
# rst_n is asserted asynchronously and released through the synchronizers on each clock.
set_false_path -from [get_ports rst_n]

# ON-CHIP VARIATION
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
