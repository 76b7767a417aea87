# ==============================================================================
# fas_seq.sdc : sequencer timing against CLKI at the unit drivers, 200 MHz
# ==============================================================================

set clk_period 5.0

# ---- fas_clkin edges, ns ---------------------------------------------------------------
# Worst of runs/clkin_ss_ff.txt (make clkin), each corner's CLKI at the drivers
# against its own CLKD's fall. CLKI counts at 10 % of VDDD, where the latch's
# CLKI device is off.
# CLKI low at the drivers before CLKD falls: least
set clki_low_lead  0.0348
# CLKI rising again before half a period after CLKD's fall: most
set clki_rise_lead 0.1513
# CLKD 20 to 80 %: least, most
set clkd_slew      {0.0154 0.0354}

# ---- clock ---------------------------------------------------------------------------------
# CLKD at the pin, which fas_clkin takes from the CLKI net through two inverters
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] \
    [get_ports clk]
set_input_transition -min [lindex $clkd_slew 0] [get_ports clk]
set_input_transition -max [lindex $clkd_slew 1] [get_ports clk]

# ---- 5 % derate, early and late ----------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- outputs ----------------------------------------------------------------------------------
# one driver input and ~200 um of wire, as the CLKI branches
set_load 0.03 [all_outputs]

# Every output settles before CLKI rises at the drivers after its launch. The
# flops launch on CLKD's fall, so the rising clk edge half a period later
# stands for the source's next rise and CLKI comes clki_rise_lead before it.
set_output_delay -clock clk -max $clki_rise_lead [all_outputs]

# A unit driver's latch is set by CLKI high inside SMP, so TRK, SMP and CLRN
# may change only once CLKI is low at the drivers (review R1): a hold check
# against the same falling edge, which CLKI has passed clki_low_lead earlier.
set_output_delay -clock clk -clock_fall -min $clki_low_lead -add_delay \
    [get_ports {trk[*] smp[*] clr_n[*]}]

# ---- inputs ---------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n tm[*]}]

# RST_N asserts at once and is released through reset_sync; TM passes
# mode_meta and mode_sync. Both come from the tester with no clock relation.
set_false_path -from [get_ports {rst_n tm[*]}]
