# Photodiode model referred to the noisy substrate

The first ber run gave 128 errors, with the signal input at 5 V. The bench photodiode took its
control voltage between the pattern node and its own anode, which is the substrate behind the
1 Ohm ground return, so a few millivolts of supply current became milliamperes of
photocurrent. The model now takes the pattern between two bench nodes and refers its pole to
ground (benches/photodiode.spice).
