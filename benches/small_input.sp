Biltick small inputs: single conversions from the held state at small inputs of both signs, between two outer levels
.param avdd=3.3
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc
.include small_input.inc
.end
