.. Written by doc/tables.py from make blocks on commit 9fb9d86; do not edit.

========================== ==== ======= ====== ======
Figure (ns)                tt   ss_cold ss_hot ff_hot
========================== ==== ======= ====== ======
clk fall to p2 rise        2.14 3.11    3.08   1.69
p1e lead on p1             0.56 0.85    0.82   0.44
Gap p1 fall to p2 rise     1.17 1.70    1.70   0.93
Gap p2 fall to p1 rise     1.20 1.73    1.76   0.95
hold fall ahead of p2 fall 1.14 1.66    1.67   0.90
hold fall to p1 rise       2.34 3.39    3.43   1.85
========================== ==== ======= ====== ======
