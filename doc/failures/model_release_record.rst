Longer ring release record fitted worse
=======================================

The ring release deck records 250 ns after the rings leave the held operating point. Its frequency segments move by up to 0.3 % over that time (the faster ring at ss_cold read 23.996, 23.999 and 24.079 MHz over 40 to 120, 120 to 190 and 190 to 254 ns), while the transistor reference holds each ring within 0.03 % from 250 ns to the end of its window. A longer record was tried, closer to a conversion: the rings ran for 100 ns, were held for 200 ns as between two conversions, were released again and were recorded for 400 ns, with the line fitted from 80 ns after the second release to the end.

The model's phases then fell 1 to 2.4 steps below the transistors at every corner (365.45 against the transistors' 366.58 steps for either ring at tt and mid-scale, 419.84 against 422.04 for the faster ring at ss_cold and +FS), against at most 0.9 steps with the 250 ns record from the operating point. The line over 80 to 400 ns after a short run and hold does not hold the state of the converter and bias lines that a conversion sees, which runs the rings for 800 ns of every microsecond. The 250 ns record from the held operating point is kept. A record long enough to reach the conversions' own state would cost as much as the transistor reference itself.
