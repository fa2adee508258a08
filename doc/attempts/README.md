# Recorded attempts

A locked row that stays missed gets a file here, one section an attempt: what was changed, the
run that measured it and the figure it gave, until three attempts and the analysis show the row
out of reach.

tia-peaking-crossing.md records the one row that missed, tia_peaking at the ss crossing with
low passives (doc/crossings.md). Its first attempt met it.
