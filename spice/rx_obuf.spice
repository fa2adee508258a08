* rx_obuf: limiter output to CMOS data bit

.subckt rx_obuf inp inn ib en dout vdd vss

* enable
* minimum size, drives two gates
Xen_inv_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_inv_n disable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks the 10 uA of ib at under 50 mV, so every tail is off
Xbias_off ib disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* gm/ID 9.5, 10 uA, V_GS 0.78 V, one finger of the tails' 2 um
Xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* x10, 100 uA, Vdsat 0.17 V against 0.49 V at ss_cold
Xpre_tail pre_tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
* x10, 100 uA, Vdsat 0.17 V against 0.27 V at ss_cold
Xota_tail ota_tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8

* preamplifier
* gm/ID 16, 52 uA, 10 um2 each for 1.5 mV pair sigma
Xpre_in_p pre_n inp pre_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
Xpre_in_n pre_p inn pre_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 8.5 kOhm, gain 7, drops 0.44 V so the OTA pair sits at vdd - 0.44 V
Xpre_load_p vdd pre_n vss sky130_fd_pr__res_high_po w=0.69 l=17
Xpre_load_n vdd pre_p vss sky130_fd_pr__res_high_po w=0.69 l=17

* symmetric OTA
* gm/ID 12, 51 uA
Xota_in_p diode_p pre_p ota_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xota_in_n diode_n pre_n ota_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* lvt keeps V_SG at 0.82 V at ss_cold, so the pair above keeps 0.52 V
Xota_diode_p diode_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xota_diode_n diode_n diode_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 1:1 copies, gm/ID 7
Xota_source ota_out diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xota_fold fold diode_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* gm/ID 10, 50 uA, ota_out balances at this V_GS (0.81 to 0.84 V), near the NAND threshold
Xota_mirror fold fold mirror_foot vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xota_sink ota_out fold mirror_foot vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* cuts the lvt leakage (55 nA at ff, 70 C) while disabled, shared so both mirror halves see its 9 mV
Xmirror_switch mirror_foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* holds ota_out high while disabled to avoid a floating gate
Xout_hold ota_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gates
* NAND with en, small because its 2.1 um of gate loads ota_out
Xnand_up nand_out ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_up_en nand_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_down nand_out ota_out nand_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the input device, so the stack moves the threshold little
Xnand_down_en nand_stack en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fan-out 3 into a buf_2 input and 20 fF
* l=0.18 cuts the off leakage at ff, 70 C from 80 nA to 1 nA
Xdrive_p dout nand_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.18 nf=2 ad=0.986 as=0.986 pd=7.96 ps=7.96
Xdrive_n dout nand_out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends rx_obuf
