First conversion after wake-up differed from its repeat at ss_cold
===================================================================

The conversion testbench first requested its -FS conversion 450 ns after sleep fell. At ss_cold (``signoff sim signoff/biltick.toml conversion --corner ss_cold``, before the faster wake-up bias) it read -172 and the repeat at the end of the run read -173, so repeat_diff_codes was 1. The tail bias was still a few percent low when the first window opened, because the wake-up bias settles slowest at ss_cold.

The conversion testbench now sends its first request 1 us after sleep falls, so that it measures the converter and its repeatability with settled bias. The wake-up is judged by the wake testbench, which converts as early as the logic allows and holds the first code to 2 LSB of the settled one.
