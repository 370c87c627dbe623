.. Written by doc/tables.py from make crossings on commit 9fb9d86; do not edit.

============================= ============== ============== ========== ========= ================ ================ ==================
Figure                        ff_hot_low_vdd ss_cold_rc_low tt_rc_high tt_rc_low ff_cold_high_vdd ss_hot_ibias_low ff_cold_ibias_high
============================= ============== ============== ========== ========= ================ ================ ==================
Saturation margin, least (mV) 102            94             174        97        118              124              144
Folding node (V)              0.275          0.257          0.353      0.267     0.265            0.306            0.303
Top-source drain (V)          1.323          1.369          1.447      1.524     1.707            1.312            1.671
Tail (V)                      0.957          1.282          1.140      1.139     1.189            1.093            1.196
Gain at 0.55 V output (dB)    59.8           64.8           60.5       62.4      65.5             61.1             65.0
Gain at 0.80 V output (dB)    63.9           67.1           68.5       65.8      68.4             66.2             69.3
Gain at 1.05 V output (dB)    60.6           66.2           69.5       66.1      69.2             63.7             70.3
============================= ============== ============== ========== ========= ================ ================ ==================
