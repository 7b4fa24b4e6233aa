Ring nodes without a wire load
==============================

The ring nodes p0 to p10 and n0 to n10 of both rings carried only their device capacitance, although each is routed to the next stage and to its own tap buffer.
Span, the highest ring frequency and the ring gain record were optimistic by the share of that route, which the first design review put at 5 to 14 %.

Each of the 44 ring nodes now carries 2.6 fF in ring_channel, for about 20 um of met1 at 0.13 fF/um (area, fringe and one neighbour at minimum spacing, from the kit's Magic extraction rules).
The ring gain testbench uses ring_channel, so it carries the same loads.
At tt and 8.5 uA the ring runs at 20.7 MHz against 24.1 MHz before, with its top voltage unchanged within 1 mV.
The highest frequency at full scale (ring_frequency testbench) fell from 29.1 to 25.2 MHz at tt and from 29.2 to 25.4 MHz at ff_hot.
