.. Written by doc/tables.py from make crossings on commit 9fb9d86; do not edit.

=============================== ============== ============== ========== ========= ================ ================ ==================
Figure                          ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low ff_cold_high_vdd ss_hot_ibias_low ff_cold_ibias_high
=============================== ============== ============== ========== ========= ================ ================ ==================
On-resistance, least (ohm)      103.1          80.8           81.9       83.7      55.4             123.0            55.4
On-resistance, most (ohm)       110.3          87.3           86.1       88.6      57.6             131.7            57.6
Boosted gate drive, least (V)   1.40           1.41           1.60       1.56      1.71             1.45             1.71
Turn-on (ns)                    0.25           0.35           0.24       0.24      0.17             0.34             0.17
Largest voltage on a device (V) 1.65           1.68           1.84       1.85      2.04             1.66             2.04
Largest voltage over the supply 1.019          1.039          1.025      1.028     1.028            1.022            1.028
Off leakage (pA)                4.92           0.55           0.56       0.56      0.55             4.92             0.55
=============================== ============== ============== ========== ========= ================ ================ ==================
