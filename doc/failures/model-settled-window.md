# A settled record's early bits missed the ber bench's eye

The first short 100 Mb/s record of the model bench started settled at 10 uA and measured bits 30
to 156, as the 150 Mb/s and 3 uA records do. Its transistor eye was 0.003 to 0.011 UI below the
ber bench's window (bits 300 to 553 from en rising) at the four corners, more than the 0.005 UI
that a stand-in may differ by, because the offset loop is still leaving its operating point over
those bits. Bits 60 to 186 still missed by 0.0052 UI at ss_cold. The record is now 3.3 us long and
measures bits 200 to 326, within 0.003 UI of the window at every corner (doc/model.md, section
CPU, runs of commits 3159fd3, 2ffe37f and ae777d9).
