# Light detect pulsed high after en in the dark

With the faster light detect (doc/failures/light-detect-slow-asleep.md), ld went high for about
0.2 us some 2.6 to 3.1 us after en rose in the dark, at all four corners (design/ldfalse.spice,
a design aid run with `signoff sim design/ldfalse.toml ldfalse` on the working tree of commit
7df17a1). The followers come up about 2 us after en, once their bias has slewed, and both
copies then turn on within 0.2 us. The comparator's i side reaches cmp through one pfet mirror,
while the o side goes through a pfet mirror and then the nfet mirror at sinkref, which starts
from 0.1 V. cmp saw the i side's current alone for that time. The ld bench's ramp read the pulse
as an assert at 0.26 to 0.30 uA.

Slowing the followers' bias over a few us, as the first design did with a 1 MOhm ramp, only
moved the pulse to 6.8 to 8 us. cmp is now held low by a timer: a twentieth of the followers'
bias current charges 0.6 pF, and cmp is released 3.0 to 3.55 us after en, 0.3 to 0.5 us after
the start-up race has ended. The same runs show cmp under 0.05 V and ld low throughout.
