# Limiter gain moved 3.4 dB with corners at L = 0.15 um

With the limiter pair and the constant-gm core at L = 0.15 um, the three stages gave 31.4 dB at
tt and 34.8 dB at ff_cold, and the offset loop's low cutoff spread 3.5 to 1 over the corners.
Short devices do not follow the square law that the constant-gm cell relies on. At L = 0.5 um
the chain stays within 31.4 to 31.9 dB over the four corners.
