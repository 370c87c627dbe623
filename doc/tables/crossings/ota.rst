.. Written by doc/tables.py from make crossings on commit 0aaf113; do not edit.

============================= ============== ============== ========== =========
Figure                        ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low
============================= ============== ============== ========== =========
Saturation margin, least (mV) 102            94             174        97
Folding node (V)              0.275          0.257          0.353      0.267
Top-source drain (V)          1.323          1.369          1.447      1.524
Tail (V)                      0.957          1.282          1.140      1.139
Gain at 0.55 V output (dB)    59.8           64.8           60.5       62.4
Gain at 0.80 V output (dB)    63.9           67.1           68.5       65.8
Gain at 1.05 V output (dB)    60.6           66.2           69.5       66.1
============================= ============== ============== ========== =========
