.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ctrl_cosim.inc

* clock and reset
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

xctrl 0 vdd_logic clk rst_n sleep start
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid ready accepted bias_en bias_fast ring_run ring_hold biltick_ctrl_cosim
