* rx_ldet block check

* ldet_case.spice is written beside this deck by tools/blocks/ldet_check.py. It holds the
* corner header, the includes of rx_ldet and the standard cells, and the parameters cm,
* run_tran, light and swing.
.include ldet_case.spice
.csparam run_tran={run_tran}
.csparam vdd_level={vdd}

* supply, the block's own current through vsense
vsupply vdd 0 {vdd}
vsense vdd vdd_block 0
ven en 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})

* photocurrent, in volts per ampere, with the data square for the transient
vlight light 0 dc 0 pulse({light-swing} {light+swing} 0 0.5n 0.5n 9.5n 20n)

* R_F drop from a kit resistor of the TIA's geometry, so that it follows the corner and
* draws its own mismatch as in the receiver
gphoto 0 rf_drop light 0 1
xrf rf_drop 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.14

* TIA input and output pins
vrfi rfi_source 0 {cm}
rrfi rfi_source rfi 100
erfo rfo_source rfi_source rf_drop 0 1
rrfo rfo_source rfo 300

* references
iidet vdd idet 6u
ridet idet 0 10meg
cidet idet 0 1p
iib vdd ib 10u
rib ib 0 10meg
cib ib 0 1p

xdut rfo rfi idet ib en ld vdd_block 0 rx_ldet

* output load
xload ld 0 0 vdd vdd ld_buffered sky130_fd_sc_hd__buf_2
cld ld 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ld) i(vsense)

if run_tran > 0
  save v(ld) v(en) i(vsense)
  tran 0.5n 40u 0 0.5n
  wrdata ldet_tran.txt v(ld) v(en) i(vsense)
else
  dc vlight 0 12u 0.02u
  wrdata ldet_up.txt v(ld) i(vsense)
  dc vlight 12u 0 -0.02u
  wrdata ldet_down.txt v(ld) i(vsense)
end
echo ldet_done
.endc

.end
