.subckt pump_core phi1 phi2 seg_hi en vctrl cbot1 ctop1 cbot2 ctop2 vout vdd vss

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
xup1_nand_na up1_b phi1 up1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_nand_nb up1_stack en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2_inv_p down2 up1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown2_inv_n down2 up1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xup2_nand_pa up2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_pb up2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_na up2_b phi2 up2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_nand_nb up2_stack en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1_inv_p down1 up2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown1_inv_n down1 up2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* segment 1 to 7 gates
xup1h_nand_pa up1_high_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_pb up1_high_b en_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_na up1_high_b phi1 up1h_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1h_nand_nb up1h_stack en_high vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown2h_inv_p down2_high up1_high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown2h_inv_n down2_high up1_high_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xup2h_nand_pa up2_high_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_pb up2_high_b en_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_na up2_high_b phi2 up2h_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2h_nand_nb up2h_stack en_high vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* 0.85 V at its phase edge through 0.72 pF, which is past the midpoint of the top-plate
* swing and short of the 1.11 V free swing at ff, so the kick moves no charge to vout.
xkick1_p kick1 up1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick1_n kick1 down1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick1_cap cbot1 kick1 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
xkick2_p kick2 up2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2_n kick2 down2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick2_cap cbot2 kick2 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8

* hold both kick nodes low while disabled so enabling kicks no plate below ground
xkick1_hold kick1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick2_hold kick2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charge switches
* 270 ohm at ss, 1.36 V drive, p-well at the source
xcharge1 vdd ctop2 ctop1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcharge2 vdd ctop1 ctop2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* p-well selectors
xpw1_vdd vdd ctop1 pw1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw1_top ctop1 vdd pw1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw2_vdd vdd ctop2 pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpw2_top ctop2 vdd pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output switches
* 350 ohm at ss, 1.36 V drive at the regulated output
xout1 vout ctop2 ctop1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
xout2 vout ctop1 ctop2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=8 ad=4.35 as=4.35 pd=30.58 ps=30.58

* n-well selectors
* wide enough to carry the well along a kicked plate edge while vout is still low
xnw1_out vout ctop1 nw1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw1_top ctop1 vout nw1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw2_out vout ctop2 nw2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnw2_top ctop2 vout nw2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* well junctions, estimated areas
* The p-well to deep n-well junction is its zero-bias capacitance, not the kit's pw2dn
* diode. ngspice takes that diode's series resistance as 0.9 nohm, which gives a false
* operating point and a failed first time step when the p-well sits near VDD behind a
* switch. The selectors keep each p-well at or below VDD.
cpw1_dnw pw1 vdd {sw_pw_dnw_cj*240e-12}
cpw2_dnw pw2 vdd {sw_pw_dnw_cj*240e-12}
xdnw_sub vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=140
* the kit has no n-well to substrate diode, so the deep n-well one stands in
xnw1_sub vss nw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100
xnw2_sub vss nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100

.ends pump_core
