# The reference TIA kept drawing its follower's current asleep

The first sleep mode turned the reference TIA off by its load alone: the load's gate line is
switched to vdd asleep, since both TIAs share the filtered bias and a switch there is the only
place that adds nothing between the two gates while awake. The analog level asleep in the dark
still drew 121 uA at tt and 156 uA at ff_cold (`signoff sim design/sleep.toml sleep_op` on the
working tree before commit 34473a5), against 100 and 150 uA. The reference TIA's output had
floated to the level where its input device carried the 13 nA that the load still leaked, so
its follower stayed on and carried its sink's 14 uA.

The reference output is now pulled to vss asleep by a minimum nfet (xoffr), and the signal
output carries an always-off twin (xoffs), so that both outputs see the same drain. With the
follower off, the sink's drain falls to vss and it carries nothing. The same run then gave 81.7
uA at tt and 106.4 uA at ff_cold, with the signal TIA's sleep reference lowered from 1 to 0.6 uA
at the same time.
