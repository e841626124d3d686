Termination as first drawn, on a resistance extraction
======================================================

Cause
-----
The core of commit 49aac89 kept the schematic's ideal divider on its
capacitance-only extraction. Extracted with resistance (parasitics = "rc"
on the core cell) and read by the divider bench (``signoff sim
signoff/core.toml divider --corner tt``, the bench of this change applied
to the layout of 49aac89), the chain read 72.2 ohm instead of 50, and the
taps sat -0.26, +2.24 and +5.85 dB from their nominal ratios against each
unit's M1 source. The ohms outside the resistor bodies were the following.

=================================  =======  ====================================
Part                               Ohm      Origin
=================================  =======  ====================================
RFIN lead and pad                  3.0      2 um pad, poly to the contact centre
Each tap band                      2.4      1 um of contacted generic poly
VSS end up to the pin              11.9     1.4 um met2 strap to the rail
=================================  =======  ====================================

The VSS pin was labelled on the rail, so the strap also lay between the
chain's end and the detectors' sources. TAP2 sits about 7 ohm above that
end, and TAP1 about 18 ohm, which is why they moved most. The kit's
res_generic_po model is sheet resistance times l/w alone, and Magic counts
a contacted band as plain poly of the same sheet, so none of this showed
in the schematic or on the capacitance-only extraction.

Fix
---
layout/core.py draws the chain again:

- tap bands of one licon column (0.33 um, 0.40 ohm at 20 um),
- 1 um pads at RFIN and VSS with RFIN stacked to met4 on a 4 by 20 um plate,
- the last segment 60 um wide with its band and pad, so that the 0.87 ohm
  of the VSS pad and contacts is a small share of TAP2's 7.07 ohm and TAP2
  follows the poly corners with the rest of the chain,
- the VSS pin on a met2 star over the chain's end, from which a 4.4 um met2
  strap leads to the rails that carry the sources, the replica MIMs and the
  guard rings. The strap carries no chain current.

ip/termination.spice gives the body lengths with the ohms outside them
counted in. With the last segment 20 um wide, TAP2 read -0.079 dB at
ss_cold and +0.050 dB at ff_hot, because the pad's ohms do not follow the
poly corner, and the 60 um segment cut that spread from 0.13 to 0.05 dB. The results after
the fix are given in the table below (``signoff sim signoff/core.toml
divider s11 --corner tt,ss_cold,ff_hot`` on the circuit of commit
a8187f3).

=============================  =======  =======  =======  ===============
Figure                         tt       ss_cold  ff_hot   Limit
=============================  =======  =======  =======  ===============
Input resistance (ohm)         49.99    54.01    47.21    49 to 51 at tt
TAP0 from nominal (dB)         +0.001   +0.040   -0.031   within 0.1
TAP1 from nominal (dB)         +0.003   +0.017   -0.007   within 0.1
TAP2 from nominal (dB)         +0.016   -0.014   +0.040   within 0.1
S11, worst of 0.4 to 2.5 GHz   -19.65   -19.75   -19.04   at most -10
=============================  =======  =======  =======  ===============

Commit a8187f3 was lost with its machine before it landed. The figures
above are those written down when this note was, and its changes stand
in commit a92ba38.
