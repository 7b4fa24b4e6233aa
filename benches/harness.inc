.include supplies.inc

* macro
xdut avdd vdd 0 inp inn iref bias_en bias_fast ring_run ring_hold
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 biltick_analog
