.include ../benches/supplies.inc

* resistive grid from the ideal sources to the macro pins, shared by both rings, the bias and the tap buffers
ravdd_grid avdd avdd_macro 10
rvdd_grid vdd vdd_macro 10
rvss_grid vss_macro 0 10

* macro
xdut avdd_macro vdd_macro vss_macro inp inn iref bias_en bias_fast ring_run ring_hold
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 biltick_analog
