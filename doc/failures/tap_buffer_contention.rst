Tap buffer flip slowed by its load
==================================

The first tap buffer had its cross-coupled pfets (0.42/1 um) directly on vdd.
In the ring gain testbench at ff_hot and 6.1 uA, where the ring top is 0.78 V, each buffer drew 11 uA on average and took about 12 ns to flip.
At ff_hot and 0.9 V across each device, a 1 um input nfet with a 0.72 V gate sinks 9 uA, while the load pfet with full gate drive carries 15 uA, so the two fought for most of each half period.

A single limiter pfet with its gate on vss, shared by both loads, cut the current but left the falling output at 6.5 ns, because the side being pulled down drained the shared node that the rising side needed.
Each load now has its own limiter (0.42/4 um) and the input pair is 1.5 um wide.
With a pulsed 0.72 V input at 20 MHz and ff_hot, the output now follows the input within 1.1 ns (rising) and 1.3 ns (falling), and the buffer draws 0.83 uA.
