.. Written by doc/tables.py from make blocks on commit 9fb9d86; do not edit.

============================= ===== ======= ====== ======
Figure                        tt    ss_cold ss_hot ff_hot
============================= ===== ======= ====== ======
Saturation margin, least (mV) 136   170     158    104
Folding node (V)              0.312 0.337   0.357  0.278
Top-source drain (V)          1.485 1.294   1.265  1.675
Tail (V)                      1.140 1.283   1.103  1.008
Gain at 0.55 V output (dB)    62.5  64.4    57.3   60.2
Gain at 0.80 V output (dB)    67.7  69.8    66.8   64.9
Gain at 1.05 V output (dB)    68.4  68.9    62.6   65.9
============================= ===== ======= ====== ======
