.subckt biltick_ctrl_cosim vss vdd_logic clk rst_n sleep start
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid ready accepted bias_en bias_fast ring_run ring_hold

* Bridge thresholds and output levels are taken against node 0, so vss must
* be node 0. The d_cosim library keeps static state, so a deck holds only one
* instance. The kit's sky130_fd_sc_hd cell netlist must be included once by
* the deck.

* inputs, switching at half of vdd
abridge_in [clk rst_n sleep start
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10]
+ [d_clk d_rst_n d_sleep d_start
+ d_ta0 d_ta1 d_ta2 d_ta3 d_ta4 d_ta5 d_ta6 d_ta7 d_ta8 d_ta9 d_ta10
+ d_tb0 d_tb1 d_tb2 d_tb3 d_tb4 d_tb5 d_tb6 d_tb7 d_tb8 d_tb9 d_tb10] ctrl_in
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=2e-12 fall_delay=2e-12)

* logic
alogic [d_clk d_rst_n d_sleep d_start
+ d_ta0 d_ta1 d_ta2 d_ta3 d_ta4 d_ta5 d_ta6 d_ta7 d_ta8 d_ta9 d_ta10
+ d_tb0 d_tb1 d_tb2 d_tb3 d_tb4 d_tb5 d_tb6 d_tb7 d_tb8 d_tb9 d_tb10]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_valid d_ready d_accepted d_bias_en d_bias_fast d_ring_run] ctrl_logic
.model ctrl_logic d_cosim (simulation="$ROOT/build/biltick_cosim.so" delay=10e-12)

* outputs
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_valid d_ready d_accepted d_bias_en d_bias_fast d_ring_run]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid ready accepted bias_en_logic bias_fast_logic ring_run_logic] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100e-12 t_fall=100e-12)

* drivers to the analog
xbias_en bias_en_logic vss vss vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
xbias_fast bias_fast_logic vss vss vdd_logic vdd_logic bias_fast sky130_fd_sc_hd__buf_2
xring_run ring_run_logic vss vss vdd_logic vdd_logic ring_run sky130_fd_sc_hd__buf_2
xring_hold ring_run_logic vss vss vdd_logic vdd_logic ring_hold sky130_fd_sc_hd__inv_2
.ends biltick_ctrl_cosim
