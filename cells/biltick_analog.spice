.subckt biltick_analog avdd vdd vss inp inn iref bias_en bias_fast ring_run ring_hold
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10

* The blocks and wire loads are kept in one file that the V/I testbenches also place at their top
* level, because ngspice's .probe reads the pins of top-level instances only.
.include biltick_analog_blocks.inc
.ends
