# The model's intersymbol interference read 1 behind the loop's high-pass

The first cut of the link model took a bit's cursors through the whole channel, the offset
loop's high-pass included, and printed an ISI ratio of exactly 1 at tt. Behind a high-pass the
response to one bit has no DC, so every cursor after the main one adds up to the main cursor's
size in the long negative tail, whatever the band limit does. The ratio now comes from the band
limit alone (the photodiode's pole and the front end's poles), and the baseline wander has its
own figure, the droop over PRBS7's longest run. At tt the ratio became 0.0019 and the droop
0.085 (`signoff sim signoff/henfiber_rx.toml model --corner tt`, first version of the bench).
