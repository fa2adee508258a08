# Integrator preset left C_int at the wrong charge

With only ctl preset to the replica gate, ctl drifted from 0.46 V to 0.71 V over 3 us after
the preset ended. The Miller integrator's output follows its input common mode, and R_int
C_int let that common mode settle over 4.5 us. The preset now also ties both op-amp inputs to
the limiter's output common mode through two 20 kOhm resistors, and the op-amp's output
stage is switched off during the preset so that its first stage settles before it drives ctl.
