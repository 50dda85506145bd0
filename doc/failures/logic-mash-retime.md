# The retimed N gave ratio 0 after reset

To give the modulator's adders a whole period, n_word is now copied into the falling-edge domain before it is used. The first version reset that copy to zero, so the first cycle after reset ran with N = 0 and launched ratio 0, and every later q_acc was off by that cycle's error. tb_mash11 caught it in every fractional case (4096 q_acc mismatches).

The copy has no reset and follows n_word through the reset, so the first cycle already has the right N. The ratio register keeps its reset value of 8. Icarus, no corner.
