Biltick small inputs on a resistive supply and ground grid
.param avdd=3.3
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include rails_harness.inc
.include ../benches/logic.inc
.include ../benches/small_input.inc
.end
