.. Written by doc/tables.py from make blocks on commit 0aaf113; do not edit.

========================== ==== ======= ====== ======
Figure (ns)                tt   ss_cold ss_hot ff_hot
========================== ==== ======= ====== ======
clk fall to p2 rise        1.95 2.82    2.81   1.56
p1e lead on p1             0.50 0.72    0.72   0.40
Gap p1 fall to p2 rise     1.06 1.54    1.54   0.84
Gap p2 fall to p1 rise     1.12 1.61    1.63   0.89
hold fall ahead of p2 fall 0.20 0.26    0.28   0.17
hold fall to p1 rise       1.31 1.87    1.91   1.05
========================== ==== ======= ====== ======
