Model records
=============

Made by ``make records`` at commit 92378c881bfe. Every figure below comes from the Verilog-A unit model (model/detector_unit.va through its Python mirror in habrad), whose parameters come from block simulations of the extracted core and the schematic blocks at each corner and temperature (bench model_sweeps, run folders under build/records/model).

1. Transfer curve at 1 GHz
--------------------------

The calibrated transfer curve was swept in 0.5 dB steps with each unit at the code of the six-bit search on the model. The table gives the range within +-1 dB of a slope-1 line after the unit hand-over.

=======  ===============  ==========  ==========  ========
Corner   Temperature (C)  Range (dB)  From (dBm)  To (dBm)
=======  ===============  ==========  ==========  ========
ff_hot   -40              41          -29         12
ff_hot   27               40          -28         12
ff_hot   105              38.5        -26.5       12
ss_cold  -40              38.5        -30         8.5
ss_cold  27               38.5        -29.5       9
ss_cold  105              39          -29         10
tt       -40              40          -28         12
tt       27               38.5        -27         11.5
tt       105              38.5        -26.5       12
=======  ===============  ==========  ==========  ========

The curves are in model_transfer.png.

2. Range against frequency
--------------------------

The gate coupling of each unit was taken from an AC run of the loaded core at each carrier from 0.4 to 2.5 GHz, at the corner's own temperature. The model holds no other frequency dependence.

=============  =============  ==================  =================
Carrier (GHz)  tt range (dB)  ss_cold range (dB)  ff_hot range (dB)
=============  =============  ==================  =================
0.4            38.5           38.5                38.5
0.5            38.5           38.5                38.5
0.6            38.5           38.5                38.5
0.7            38.5           38.5                38.5
0.8            38.5           38.5                38.5
0.9            38.5           38.5                38.5
1.0            38.5           38.5                38.5
1.1            38.5           38.5                38.5
1.2            38.5           38.5                38.5
1.3            38             38.5                38.5
1.4            38             38.5                38.5
1.5            38             38.5                38.5
1.6            38             38.5                38.5
1.7            38             38.5                38.5
1.8            38             38.5                38.5
1.9            38             38                  38.5
2.0            38             38                  38.5
2.1            38             38                  38.5
2.2            38             38                  38.5
2.3            38             38                  38.5
2.4            38             38                  38.5
2.5            38             38                  38.5
=============  =============  ==================  =================

The curves are in model_band.png.

3. Zero-level error over mismatch draws
---------------------------------------

Each corner takes 1000 draws of the three units (seed 2027) through the model's six-bit search and centre bit. The untrimmed offsets and the comparator threshold are normal, with the mean and sigma of the transistor samples of ``make mismatch`` at commit 39adbc987f07 (cal and comparator benches, doc/mismatch.rst), and each draw takes the trim DAC of one trim_dac sample of that run at random, with its LSB, its steps at the major carries (codes 3, 7, 15, 23, 31, 39, 47, 55) and its centre step. The other DAC steps are one LSB of that sample.

=======  =================  ====================  =========  ==========  =========  ===================
Corner   Offset sigma (mV)  Threshold sigma (mV)  99 % (mV)  Worst (mV)  Over 8 mV  Samples cal/dac/cmp
=======  =================  ====================  =========  ==========  =========  ===================
tt       24.27              0.443                 3.82       4.50        0 of 3000  40/40/40
ss_cold  28.17              0.437                 4.07       4.83        0 of 3000  40/40/40
ff_hot   21.55              0.466                 3.63       4.71        0 of 3000  40/40/40
=======  =================  ====================  =========  ==========  =========  ===================

The histogram is in model_zero_error.png. The draws leave out the comparator's threshold shift inside the IP and the amplifier's settling, which only the transistor cal runs hold.

