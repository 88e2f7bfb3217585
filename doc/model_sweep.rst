Model sweep
===========

This file is written by ``python3 -m enacel.model sweep`` (``make model_sweep``).
The model has no OTA output clipping, so the overload case shows the loop's
own range and not the recovery of a saturated OTA.

The model ran with the parameters of model_sndr_slow.json on coherent sines of 16384
clocks near 1 kHz. The peak SNDR is 71.5 dB at -1 dBFS and the
dynamic range is 72.3 dB.

SNDR against amplitude
----------------------

============  =========
Level (dBFS)  SNDR (dB)
============  =========
-80           -7.7
-70           1.4
-60           12.2
-50           22.6
-40           32.7
-30           42.7
-20           50.9
-6            64.9
-3            67.9
-1            71.5
0             69.1
============  =========

Overload recovery, 1.2 then 0.5 of full scale
---------------------------------------------

=================================  ======
Figure                             Value
=================================  ======
density at 1.2 FS                  0.7725
peak abs(x2) at 1.2 FS (V)         0.333
bound on abs(x2) at 0.5 FS (V)     0.241
clocks until x2 is bounded         0
clocks until the density is right  0
=================================  ======
