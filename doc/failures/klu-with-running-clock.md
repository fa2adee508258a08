# KLU stopped the bit-error decks once the controller's clock ran

With the controller under d_cosim, a 25 MHz clock and the merged extracted core, ngspice
stopped the ber deck at tt (101 ns) and ff_cold (61 ns), ber150 at ss_hot (3.7 us) and the wake
deck at tt (101 ns) and ss_cold (2.48 us) with "Timestep too small ... cause unrecorded", all
with `.option klu` (`signoff sim signoff/henfiber_rx.toml ber ber150 ber63 ber3 powerup
acquire startup --corner tt,ss_cold,ss_hot,ff_cold` and `... wake`, on the working tree of commit
f7110a2). The per-finger core and the schematic core ran the same wake deck through, and so did
every deck with the clock held low. Tighter abstol and vntol, minbreak and Gear integration did
not help. Sparse ran the wake deck through at all four corners.

ber, ber150 and wake now run on Sparse, about a fifth slower. ber63, powerup, acquire, ber3,
startup and ld kept KLU, since they ran through at every corner. A run is deterministic, so
those stay good until their circuit or deck changes, and a deck that stops this way again is
moved to Sparse the same way.
