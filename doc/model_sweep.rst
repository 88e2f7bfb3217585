Model sweep
===========

This file is written by ``python3 -m enacel.model sweep`` (``make model_sweep``).
The model has no OTA output clipping, so the overload case shows the loop's
own range and not the recovery of a saturated OTA.

The model ran with the parameters of model_sndr_slow.json on coherent sines of 16384
clocks near 1 kHz. The peak SNDR is 75.5 dB at 0 dBFS and the
dynamic range is 75.6 dB.

SNDR against amplitude
----------------------

============  =========
Level (dBFS)  SNDR (dB)
============  =========
-80           -5.7
-70           4.7
-60           15.3
-50           25.7
-40           35.7
-30           45.7
-20           55.6
-6            69.7
-3            72.6
-1            74.6
0             75.5
============  =========

Overload recovery, 1.2 then 0.5 of full scale
---------------------------------------------

=================================  ======
Figure                             Value
=================================  ======
density at 1.2 FS                  0.7725
peak abs(x2) at 1.2 FS (V)         0.333
bound on abs(x2) at 0.5 FS (V)     0.244
clocks until x2 is bounded         0
clocks until the density is right  0
=================================  ======
