.subckt pump_core phi1 phi2 seg_hi en vctrl kick1 kick2 cbot1 ctop1 cbot2 ctop2 pw1 pw2 nw1 nw2
+ vdd_charge1 vdd_charge2 vout_switch1 vout_switch2 vout vdd vss

* enable decode
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_nand_pa high_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_pb high_b seg_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_na high_b en high_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_nb high_stack seg_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_p en_high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_n en_high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* segment 0 and kick gates
* Each plate floats through the non-overlap time. phi1 starts the rise of plate 1 and
* the fall of plate 2 on the same edge, so the plates cross together.
xup1_nand_pa up1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_nand_pb up1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_nand_na up1_b en up1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_nand_nb up1_stack phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2_inv_p down2 up1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown2_inv_n down2 up1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xup2_nand_pa up2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_pb up2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_na up2_b en up2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_nb up2_stack phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1_inv_p down1 up2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown1_inv_n down1 up2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* segment 1 to 7 gates
xup1h_nand_pa up1_high_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_pb up1_high_b en_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_na up1_high_b en_high up1h_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_nb up1h_stack phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2h_inv_p down2_high up1_high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown2h_inv_n down2_high up1_high_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xup2h_nand_pa up2_high_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_pb up2_high_b en_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_na up2_high_b en_high up2h_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_nb up2h_stack phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1h_inv_p down1_high up2_high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown1h_inv_n down1_high up2_high_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* vctrl_n replica
* one unit of a segment, 1:4, about 11 uA at full load
xreplica_starve_p replica_p vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_switch_p vctrl_n en_b replica_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_switch_n vctrl_n en replica_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xreplica_diode_n replica_n vctrl_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xreplica_off vctrl_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* driver 1
xdrv1_0 cbot1 up1_b down1 vctrl vctrl_n vdd vss driver_segment
xdrv1_1 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_2 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_3 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_4 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_5 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_6 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xdrv1_7 cbot1 up1_high_b down1_high vctrl vctrl_n vdd vss driver_segment
xhold1 cbot1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver 2
xdrv2_0 cbot2 up2_b down2 vctrl vctrl_n vdd vss driver_segment
xdrv2_1 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_2 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_3 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_4 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_5 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_6 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xdrv2_7 cbot2 up2_high_b down2_high vctrl vctrl_n vdd vss driver_segment
xhold2 cbot2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* edge kick
* A starved edge alone leaves both top plates clamped by the switches they gate, and the
* cross-coupled pair then passes the driver current backwards. Each plate is kicked
* 0.7 to 0.9 V at its phase edge through a 0.9 pF MIM at the top level, which is past
* the midpoint of the top-plate swing and short of the 1.11 V free swing at ff, so the
* kick moves no charge to vout.
xkick1_p kick1 up1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick1_n kick1 down1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick2_p kick2 up2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2_n kick2 down2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold both kick nodes low while disabled so enabling kicks no plate below ground
xkick1_hold kick1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick2_hold kick2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charge switches
* 270 ohm at ss, 1.36 V drive, p-well at the source
xcharge1 vdd_charge1 ctop2 ctop1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcharge2 vdd_charge2 ctop1 ctop2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* p-well selectors
xpw1_vdd vdd ctop1 pw1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw1_top ctop1 vdd pw1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw2_vdd vdd ctop2 pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw2_top ctop2 vdd pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output switches
* 350 ohm at ss, 1.36 V drive at the regulated output
xout1 vout_switch1 ctop2 ctop1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
xout2 vout_switch2 ctop1 ctop2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=8 ad=4.35 as=4.35 pd=30.58 ps=30.58

* n-well selectors
* wide enough to carry the well along a kicked plate edge while vout is still low
xnw1_out vout ctop1 nw1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw1_top ctop1 vout nw1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw2_out vout ctop2 nw2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw2_top ctop2 vout nw2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends pump_core
