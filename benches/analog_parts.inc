.include supplies.inc

* The macro's blocks are placed at the top level, so that .probe can read the currents at the
* converter's pins, and the macro's vss is the testbench's ground.
vground vss 0 0
.include ../cells/biltick_analog_blocks.inc

* header currents out of the converter's ring-top pins
.probe i(xvi:9) i(xvi:10)
