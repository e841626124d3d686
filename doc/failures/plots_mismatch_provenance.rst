Mismatch histogram labelled with another run's commit
=====================================================

Cause
-----
The first cut of the zero-level histogram in habrad/plots.py read the
samples from build/records/mismatch and the commit from doc/mismatch.rst.
The two are written by the same ``make mismatch``, but a run folder left
from an earlier run is not replaced by a record. Drawn from such a folder,
whose worst trimmed error was 14.7 mV (ss_cold sample 20022), the
histogram named commit bd53500, whose record gives 5.59 mV at worst.

Fix
---
The histogram takes the record's commit only when the record's
zero_error_mv verdict gives the same worst value as the folder, and fails
with a message otherwise. tests/test_plots.py keeps a record that
disagrees with its folder as a case that must fail.
