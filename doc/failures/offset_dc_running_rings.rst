Offset sweep with running rings does not converge
=================================================

The first vi_offset testbench swept the input in a DC analysis with ring_run high. A running ring has no stable operating point, and every sweep point fell back to gmin and source stepping and then to a transient operating point, so one sample had not finished after 10 minutes (``signoff sim signoff/biltick.toml vi_offset --corner tt``, first version of benches/vi_offset.sp).

The sweep now loads the converter with held rings, as between conversions. A held ring has one static state, the header keeps ia and ib apart from the ring top, and the sweep converges at every point in about 40 s of CPU time for the whole run. The offset is taken where the two header currents are equal.
