Mux stops conducting near 1 V at ss and -40 C
=============================================

The model bench (benches/model.py) run by hand at ss, 1.62 V and -40 C,
with the real mux and zero_amp on each unit, showed unit 0's response
(VOUT-VZERO) rising normally to 0.41 V at -10 dBm, then stalling at 0.54,
0.61 and 0.65 V from -8 to -4 dBm, and jumping to 1.16 V at -2 dBm. Units 1
and 2 stall in the same way 8 and 16 dB higher. The model cannot follow the
stall, so the fit bends and the bench printed agreement_db = 0.76 and
range_db = 14.5. With the ss_cold corner's high resistors and capacitors as
well, unit 0 stalls at 0.42 to 0.45 V and the bench printed 1.05 dB and
13 dB. The same bench at tt (1.8 V, 27 C) gave 0.018 dB and 36.5 dB.

Cause
-----

The amplifier inputs sit near 0.98 V at this corner, and the selected mux
pair carries the input resistor current around that level. The PMOS has its
gate at 0 V, so it conducts only while its higher terminal is well above its
threshold, near 1 V here with the body at VDD. The NMOS has 1.62 V on its
gate and is off above about 0.8 V. Already at idle the pair drops 76 mV
carrying about 4 uA. A DC check that sinks current from OUTN0 in the same
deck shows SELN0 stopping at 0.98 V while OUTN0 falls on to 0.62 V, so the
OUTN side of the pair stops conducting once RF pulls OUTN down toward the
amplifier input level.

Fix
---

Both devices of each pair are now low threshold (nfet_01v8_lvt 4/0.15 and
pfet_01v8_lvt 8/0.35). A DC sweep of one pair at ss, 1.62 V and -40 C gave
at most 4.7 kohm from 0.6 to 1.4 V, against 300 to 485 kohm at 0.8 to 0.9 V
with the standard devices. With these pairs the model bench gave
agreement_db = 0.022 and range_db = 37.0 at ss_cold, 0.017 dB and 35.5 dB at
tt, and 0.021 dB and 34.0 dB at ff_hot, and unit 0 rose without a stall to
0.99 V at -8 dBm at ss_cold.
