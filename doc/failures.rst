==========================
olive-mdll design failures
==========================

1. Failures and fixes
=====================

Each entry gives what was seen, its cause and the fix. Figures are schematic runs at the corner
named, by hand with ``python3 -m mdll.spice`` unless another run is named.

1.1 Ring did not oscillate
--------------------------

The first ring bench at tt showed every phase drifting near 0.2 V with no oscillation. The
disable pmos in the bias block had its gate on the inverted enable, so it was on while enabled and
held vbp near the supply against the diode. Its gate now takes en directly.

1.2 Fastest band too slow
-------------------------

With 8-fin starve devices and a 1.5 kOhm fixed-current resistor, band 0 reached 6.1 to 6.5 GHz
at tt across the control window against the 7.2 GHz needed for 5.0 GHz at ss. The starve devices
went to 12 fins and the bias current was raised, which gave 6.4 to 8.0 GHz.

1.3 Control voltage tuned too little
------------------------------------

With 4-fin inner devices the ring frequency moved only +-4% over 0.2 to 0.5 V, because the inner
devices and not the starve devices limited the stage current, so frequency followed the current
only as its 0.2 power. The inner devices went to 8 fins (12 in the mux's stacked pull-down), the
tuning device to 8 fins with 1 kOhm degeneration and the fixed-current resistor to 4 kOhm. Band 0
then tuned +-11% and band 15 +-14% at tt.

1.4 Bank too small for the range
--------------------------------

With 0.6 fF unit loads band 15 ran at 2.9 GHz mid-window at tt, against about 2.2 GHz needed for
3.0 GHz at ff. The unit went to 1 fF with a 1-fin switch each, which gave 1.8 to 2.5 GHz for
band 15 at tt and 2.6 to 3.7 GHz at ff.
