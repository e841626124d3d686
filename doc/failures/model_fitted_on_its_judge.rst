Unit model fitted to the points that judged it
==============================================

Cause
-----
The first unit model took its sensitivity, knee and sharpness from a
least-squares fit to the same 2 dB transistor points on which
model_agreement_db then judged it, so the row read a fit residual (0.017
to 0.055 dB) rather than a prediction. Set against the whole-IP range
sweep at tt, the same model was 1.15 dB off with zero residual and 2.76 dB
off with the residual's other sign (design review R15). Its range also
assumed a residual of one sign on every unit and it had no output limit.

Fix
---
Every parameter now comes from block simulations at the corner: the gate
coupling from an AC run, an EKV drain current fitted to a DC sweep of the
excited device, the load and amplifier gain and swing from a DC sweep of a
current drawn from OUTN, the trim DAC at its codes, and the comparator's
threshold. The model is judged against a separate transient of the
calibrated chain at the codes of the whole IP's own calibration. The model
bench at commit d0a6d2d read 0.119, 0.176 and 0.120 dB at tt, ss_cold and
ff_hot (``signoff sim signoff/habrad.toml model --corner tt`` and
``--corner ss_cold,ff_hot``), and the planted divider slip still takes
model_range_db to 19.5 dB at tt.
