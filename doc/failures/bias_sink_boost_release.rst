Sink bias pulled down at the end of the boost
=============================================

In the scratch wake testbench at tt, with bias_fast falling 300 ns after
bias_en rises, vsink was within 7 mV of its final 1.282 V when the boost ended
and then fell by about 50 mV over the next 50 ns. The ring current was 7.4 %
high when the rings were released at 360 ns.

The sink boost units had their gates on vsink and their drains on the boost
node. When the join switch opened, the boost node fell to vss, the units went
into triode and their larger gate charge was drawn from vsink.

The sink boost units are now diodes on their own node, which the join switch
connects to vsink, and a half-size dummy takes back the switch charge. The
same run then read a ring current error of +0.44 % at 360 ns.
