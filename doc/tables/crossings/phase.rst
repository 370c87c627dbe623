.. Written by doc/tables.py from make crossings on commit 9fb9d86; do not edit.

========================== ============== ============== ========== ========= ================ ================ ==================
Figure (ns)                ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low ff_cold_high_vdd ss_hot_ibias_low ff_cold_ibias_high
========================== ============== ============== ========== ========= ================ ================ ==================
clk fall to p2 rise        2.34           3.11           2.14       2.14      1.50             3.08             1.50
p1e lead on p1             0.63           0.85           0.56       0.56      0.38             0.82             0.38
Gap p1 fall to p2 rise     1.30           1.70           1.17       1.17      0.81             1.70             0.81
Gap p2 fall to p1 rise     1.33           1.73           1.20       1.20      0.81             1.76             0.81
hold fall ahead of p2 fall 1.27           1.66           1.14       1.14      0.78             1.67             0.78
hold fall to p1 rise       2.60           3.39           2.34       2.34      1.59             3.43             1.59
========================== ============== ============== ========== ========= ================ ================ ==================
