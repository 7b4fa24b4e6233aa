* controls of the analog held by sources, through the kit buffers that the logic would drive
xdrive_bias_en bias_en_source 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
xdrive_bias_fast bias_fast_source 0 0 vdd_logic vdd_logic bias_fast sky130_fd_sc_hd__buf_2
xdrive_ring_run ring_run_source 0 0 vdd_logic vdd_logic ring_run sky130_fd_sc_hd__buf_2
xdrive_ring_hold ring_run_source 0 0 vdd_logic vdd_logic ring_hold sky130_fd_sc_hd__inv_2
