Sleep near a valid edge, and a wake-up left partly cleared
==========================================================

Two faults in the handling of sleep were found by reading the logic (Design review of the plan, Review of the fourth landing, P2 and P3).

The flags that mark a window's samples were cleared by the synchronized sleep, but the accumulator, code and valid only by rst_n. If sleep rose a fraction of a nanosecond before the edge on which the last flag sets valid, the clear could reach the flags while some of the ten code flip-flops and the valid flip-flop took that edge and others did not, so the host could get a valid with a code mixed from two windows. Every path from sleep is a false path in the constraints, so no timing report sees this, and a zero-delay simulation cannot show it. The new sleep_valid case of the logic testbench, run against that logic, showed only that code kept its old value through sleep, not the mixed code.

In biltick_wake, the branch that clears bias_fast ran only while ready was low. A sleep pulse shorter than the minimum pulse width of the flip-flops can clear some of the wake-up registers and not others. With bias_en cleared and ready still set, the next edge set bias_en and bias_fast, and bias_fast then stayed high until the next sleep, so the boost legs stayed on and every code was off. The new wake_forced case, run against that logic, forces each of the 512 states of bias_en, bias_fast, ready and the 6-bit count. 347 of them did not follow the recovery rule below. A scratch Verilator testbench, which was not kept, forced the same states and ran 200 cycles from each. In 197 of them bias_fast and ready were then both high, and 260 did not end in the settled state.

The accumulator, code and valid are now cleared by the same synchronized sleep as the flags, so sleep clears code to 0 and ends valid at once. A window that has ended but whose valid has not come is lost. biltick_wake now continues only from a state that normal operation reaches: boosting (count below N_FAST, bias_fast high), settling (count from N_FAST to N_BIAS - 1) or settled (count N_BIAS, ready high). From any other state it restarts on the next edge with bias_en and bias_fast high, ready low and the count at 0, and bias_fast and ready are decoded from the next count. In normal operation every output keeps its edge. The datasheet now requires sleep and rst_n pulses of at least 1 ns, which covers the minimum pulse width of RESET_B in the slow library (0.85 ns for the sky130_fd_sc_hd__dfrtp_4 of reset_sync[1], at its routed fall time), and states what sleep does to code and valid.

The logic testbench (``signoff sim signoff/biltick.toml logic``, 2026-12-23) counted no failure. Its sleep_valid case raises sleep from 28.5 ns to 1 ps before the edge that would set valid, 2 ns into a valid pulse, and 1 ps before that edge in back-to-back windows. Its wake_forced case forces all 512 states. The reset test counted no unknown output. A scratch testbench, which was not kept, ran the landed and the new logic side by side through the same random requests, 1003 sleep pulses and resets. Every control output, and every code given with valid, was the same at every compare, except where a sleep pulse began during a valid pulse. The flow (``signoff sim signoff/biltick.toml flow``, 2026-12-23) gave 0.97 ns of setup slack, 0.12 ns of hold slack, 7.07 ns of recovery slack, 0.12 ns of removal slack and no routing violation. These simulations have no delays, so they cannot show a sleep edge inside a flip-flop's setup or recovery window. That would take a simulation of the routed netlist with its delays, which was not run.
