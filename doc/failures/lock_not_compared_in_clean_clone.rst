Lock not compared in the clean-clone run
========================================

Cause
-----
The project's CI run of 4422d38 failed in the lock check of every
configuration. The shared lock had moved detect_slope_tt and detect_slope
onto range.slope_db_per_db and model_agreement_db onto range.agreement_db,
while signoff/habrad.limits.toml still named the detect and model_check
benches. The clean-clone run made before the landing was cloned into a
folder with no shared lock beside it, so signoff reported its lock check
as not applicable and the run passed.

Fix
---
The lock is copied again and the range bench prints the slope and the
model's agreement from its own sweep (e3a9ef7). The clean-clone run of
4f01a9f was made beside the shared lock, and its lock checks passed in
every configuration (design review C7).
