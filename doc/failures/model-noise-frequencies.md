# The model_noise bench compared the AC and .noise frequencies

The first model_noise bench checked the AC table to LA2 against the frequencies of the .noise
table, and stopped at every corner with "the AC runs to LA2 and to the limiter have different
frequencies" (`signoff sim signoff/henfiber_rx.toml model model_noise -j 2` on a copy of commit
3159fd3). ngspice's .noise and AC sweeps over the same decades do not give the same points. The
gain to LA2 is now checked against the limiter's AC table, and the test bench of
tests/test_model_noise_bench.py writes its .noise table on points of its own.
