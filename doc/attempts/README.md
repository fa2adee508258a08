# Recorded attempts

A locked row that stays missed gets a file here, one section an attempt: what was changed, the
run that measured it and the figure it gave, until three attempts and the analysis show the row
out of reach.

No file is here yet: in the sign-off run of README.md, Results, every locked row with a bench
is met on the schematic. model_eye has no bench yet and stands in signoff/pending as not built,
which is not a missed figure.
