# ------------------------------------------------------------------------------
# ctrl.sdc    ADC sample clock and the control pins
# ------------------------------------------------------------------------------

# The ADC tracks while clk is high (2 us) and holds from its falling edge,
# which is where ctrl's registers are clocked.
create_clock -name adc_clock -period 31250 -waveform {0 2000} [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks adc_clock]

# ---- control pins ---------------------------------------------------------------
# g_in and sel_in come from the implant's controller on the same clock; the
# outputs drive gate pins of the channel.
set_input_delay  1000 -clock adc_clock -clock_fall [get_ports {g_in[*] sel_in}]
set_output_delay 1000 -clock adc_clock -clock_fall [get_ports {g[*] sel settle}]
set_load 0.05 [all_outputs]

# rst_n is asserted asynchronously and released through the synchroniser.
set_false_path -from [get_ports rst_n]

# ---- derate -----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
