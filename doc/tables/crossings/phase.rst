.. Written by doc/tables.py from make crossings on commit 0aaf113; do not edit.

========================== ============== ============== ========== =========
Figure (ns)                ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low
========================== ============== ============== ========== =========
clk fall to p2 rise        2.15           2.82           1.95       1.95
p1e lead on p1             0.56           0.72           0.50       0.50
Gap p1 fall to p2 rise     1.18           1.54           1.06       1.06
Gap p2 fall to p1 rise     1.24           1.61           1.12       1.12
hold fall ahead of p2 fall 0.21           0.26           0.20       0.20
hold fall to p1 rise       1.45           1.87           1.31       1.31
========================== ============== ============== ========== =========
