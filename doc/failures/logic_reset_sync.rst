Reset and sleep reached the sequencers without synchronizers
============================================================

rst_n and sleep went straight to the wake sequencer and the window sequencer, and the flow timed both as synchronous inputs with an input delay of 3 ns. Two faults followed from this.

rst_n released within the recovery window of a rising edge could let the bias_en and bias_fast flip-flops of the synthesized logic leave reset on different edges. When bias_en left first, biltick_wake was already in its branch that waits for ready and never set bias_fast, so the wake-up ran without its boost. A zero-delay simulation cannot show this, and no simulation with gate delays was run.

A sleep pulse that rose and fell between two rising edges took the analog down through the combinational gating in biltick_ctrl, but every register kept its state, so ready came back at once without a wake-up. The sleep_pulse case of the logic testbench, run against that logic, showed it for each of its seven pulses that fall between two edges: bias_en was high again 0.5 ps after the pulse, no wake-up followed, and a window that the pulse should have aborted still gave its code.

biltick_ctrl now passes rst_n and sleep each through two flip-flops that assert at once and release on the second rising edge after the input, and clears every other register from them, so all registers leave reset on the same edge and a short sleep pulse clears the sequencers at once. The combinational gating of bias_en, bias_fast, ready and ring_run by sleep is unchanged. The wake-up starts two edges later, so ready rises on the 38th rising edge after sleep falls instead of the 36th. The flow now treats rst_n and sleep as false paths and reports the recovery and removal slack of the synchronized resets in the rows flow_recovery and flow_removal.

With rst_n and sleep each released at ten phases across one clock period, and with ten sleep pulses of 2 ps to 7.5 ns, the logic testbench (``signoff sim signoff/biltick.toml logic``) counted no failure. The flow (``signoff sim signoff/biltick.toml flow``) gave 7.26 ns of recovery slack and 0.12 ns of removal slack. The core now keeps 3 um from the die's edge, because the first flow run of the new netlist left 10 met3 spacing violations between pins on the right edge and the VDD via stacks at the core's edge.
