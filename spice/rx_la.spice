* rx_la: three-stage limiter with its constant-gm bias, and LA2's output for the offset loop
.subckt rx_la inp inn outp outn midp midn en vdd vss
xbias vbn en vdd vss rx_gmbias
xla1 inp inn o1p o1n vbn vdd vss rx_la_stage
xla2 o1p o1n midp midn vbn vdd vss rx_la_stage
* LA3 lies outside the offset loop, so it is a cell of its own with larger loads and pair
xla3 midp midn outp outn vbn vdd vss rx_la_out

* estimated wire loads, 10 fF a short hop
cw1p o1p vss 10f
cw1n o1n vss 10f
cw2p midp vss 10f
cw2n midn vss 10f
cwb vbn vss 20f
.ends rx_la
