* running ring at the mid-scale current, linearised
* A running ring's top is nearly a voltage source: at tt its slope is 14.3 kohm where its voltage over its
* current is 103 kohm. The slope comes from the extracted channel fed through a header at the mid-scale
* current and 1 uA either side, and the top capacitance from an AC run of the held extracted channel at
* 1 MHz (signoff sim on signoff/ring_channel.toml, 2026-12-23, working tree after commit c8cee52 with the
* drawn channel). Each ring is its slope resistance to the voltage that puts the top at its mid-scale
* level, beside the held ring's top capacitance and the 15 fF wire estimate. A resistor of the voltage
* over the current would make the ring-top node about seven times slower than a running ring does.
.param rring={avdd < 3.15 ? 13.6k : avdd > 3.45 ? 14.9k : 14.3k}
.param vring={avdd < 3.15 ? 0.852 : avdd > 3.45 ? 0.656 : 0.762}
.param cring={avdd < 3.15 ? 253f : avdd > 3.45 ? 237f : 247f}

* ring loads behind current sense
* The resistors stand in for the rings, whose own noise is counted as jitter, so they make none.
vsense_a ra load_a 0
rring_a load_a ring_a {rring} noisy=0
vring_a ring_a 0 {vring}
cring_a load_a 0 {cring}
vsense_b rb load_b 0
rring_b load_b ring_b {rring} noisy=0
vring_b ring_b 0 {vring}
cring_b load_b 0 {cring}
