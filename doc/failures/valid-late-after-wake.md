# valid came after bit 300 when light woke the receiver

The first wake bench ran with the controller's single valid count of 32 clocks after the dwell
counter cleared. Light detect asserted 1.9 to 2.7 us after the light (the taps of 65 kOhm and
the flip mirrors of w=20 l=20 of that tree), and valid rose another 1.32 us later, so it was
low over the first 24 to 104 of the compared bits 300 to 553 (the wake bench's post run by hand
on its data, on the working tree of commit fd2b1e6). The bits themselves were right: the loop
acquired 0.12 to 0.23 us after the wake, because the biases and light detect had been running
all along.

Light detect was made faster (doc/failures/light-detect-slow-asleep.md), and the controller
now loads its valid counter with VALID - VALID_WAKE while asleep, so that valid rises
VALID_WAKE = 12 clocks after a wake (0.48 us at 25 MHz), about twice that acquisition, while
after reset it still waits VALID = 32 clocks for the loop's 1.04 us after en at ss_cold.
