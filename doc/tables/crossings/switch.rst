.. Written by doc/tables.py from make crossings on commit 0aaf113; do not edit.

=============================== ============== ============== ========== =========
Figure                          ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low
=============================== ============== ============== ========== =========
On-resistance, least (ohm)      103.1          80.8           81.9       83.7
On-resistance, most (ohm)       110.3          87.3           86.0       88.6
Boosted gate drive, least (V)   1.40           1.41           1.60       1.56
Turn-on (ns)                    0.25           0.35           0.24       0.24
Largest voltage on a device (V) 1.62           1.63           1.81       1.81
Largest voltage over the supply 1.003          1.004          1.003      1.004
Off leakage (pA)                4.92           0.55           0.56       0.56
=============================== ============== ============== ========== =========
