* rx_ldet light detect, compares the DC drop across R_F with idet
.subckt rx_ldet tap_o tap_i idet ib en ld vdd vss
xfollowo tap_o src_o drn_o drn_o ib enb vdd vss rx_ldet_follower
xfollowi tap_i src_i drn_i drn_i ib enb vdd vss rx_ldet_follower
xcompare tap_o tap_i src_o src_i drn_o drn_i idet ib en enb ld vdd vss rx_ldet_compare
.ends rx_ldet
