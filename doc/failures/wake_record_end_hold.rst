Hold at the end of the wake record taken for a release
======================================================

The wake testbench was shortened to three requests, so that its record ends 75 ns after the third window closes. At ff_hot (``signoff sim signoff/biltick.toml wake --corner ff_hot``, 2026-12-22) both rings were then counted as start faults with "a tap still moved within 20 ns of the release at 3450 ns", although 3450 ns is the end of the record and no release follows. A ring at +FS and ff_hot takes up to 79 ns to settle into its hold, and the measure treated the end of every held stretch as a release.

The check that a held ring is still before its release now skips a held stretch that the end of the record cuts, because no window opens from it. The count of tap changes while held still covers that stretch. The same record then gives no start fault on either ring.
