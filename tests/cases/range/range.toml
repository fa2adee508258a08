# The range configuration as tools/range_record.py reads it: corners, bit-error benches and rows
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[bench]]
name = "ber63"

[[bench]]
name = "ber63_10db"

[[bench]]
name = "ldtime"

[[spec]]
name = "ber63"
figure = "ber63.errors"
max = 0
unit = "bits"

[[spec]]
name = "eye63"
figure = "ber63.eye_ui"
min = 0.6
unit = "UI"

[[spec]]
name = "ber63_10db"
figure = "ber63_10db.errors"
max = 0
unit = "bits"

[[spec]]
name = "eye63_10db"
figure = "ber63_10db.eye_ui"
min = 0.6
unit = "UI"
