.. Written by doc/tables.py from make blocks on commit 9fb9d86; do not edit.

=============================== ===== ======= ====== ======
Figure                          tt    ss_cold ss_hot ff_hot
=============================== ===== ======= ====== ======
On-resistance, least (ohm)      82.7  78.6    123.0  83.8
On-resistance, most (ohm)       87.2  84.0    131.7  88.0
Boosted gate drive, least (V)   1.58  1.44    1.45   1.71
Turn-on (ns)                    0.24  0.35    0.34   0.18
Largest voltage on a device (V) 1.85  1.67    1.66   2.01
Largest voltage over the supply 1.027 1.033   1.022  1.016
Off leakage (pA)                0.56  0.55    4.92   4.92
=============================== ===== ======= ====== ======
