.subckt bias en ib_ota ib_ov bias_ok vdd vss

* enable
* ngate is let down slowly, since a fast fall couples xcore_wide's source below vss
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngate_off ngate en_b ngate_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngate_res ngate_drain vss vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 megohm, about 70 ns on ngate

* beta multiplier, 0.5 uA a branch, weak inversion, k = 8
xmirror_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_out ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_wide pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdegen_a degen degen_mid vss sky130_fd_pr__res_high_po w=0.69 l=153.5 $ 145 kohm in all, n vt ln 8 over 0.5 uA
xdegen_b degen_mid vss vss sky130_fd_pr__res_high_po w=0.69 l=153.5

* outputs, 1 uA each
xout_ota ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_ov ib_ov pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sense
* a copy of the diode current against a fixed reference, so starved is high whenever
* the core carries less than half its current, and also while disabled, when the
* copy is off. the reference is a follower into 3.3 megohm, (vdd - vgs) / r, which
* tracks the core within 6% over the corners and draws nothing unless the copy sinks
* it. the reference nodes carry only n+ junctions, so they may sit above vdd in a dip.
* the cascode on vdd opens the copy in a dip, so the charge left on the reference
* lifts starved even while ngate is frozen at -40 C.
xref_follow vdd vdd ref_top vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_cap ref_top vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF, keeps starved near ref_top once the line shares its charge in a dip
xref_res_a ref_top ref_a vss sky130_fd_pr__res_high_po w=0.35 l=330 $ ten pieces, so the end capacitance of each stays small
xref_res_b ref_a ref_b vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_c ref_b ref_c vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_d ref_c ref_d vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_e ref_d ref_e vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_f ref_e ref_f vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_g ref_f ref_g vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_h ref_g ref_h vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_i ref_h ref_i vss sky130_fd_pr__res_high_po w=0.35 l=330
xref_res_j ref_i starved vss sky130_fd_pr__res_high_po w=0.35 l=330
xsense_copy sense_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 0.6 uA, twice the reference
xsense_cascode starved vdd sense_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xstarved_inv_p starved_b starved vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against crowbar on a slow input
xstarved_inv_n starved_b starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* while starved and enabled, the kick passes current from pgate into ngate, which moves
* both towards the running point together. pulling only one of them would push the
* other past its rail through the cgd of xcore_wide. en switches it on the ngate side,
* where the channel charge of a fast en edge lands on a node that can take it.
xkick_inv_p kick_on starved_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkick_inv_n kick_on starved_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick pgate kick_on kick_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, to keep its channel charge off pgate
xkick_on kick_mid en ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias_ok delay
* stale is set at once while starved and cleared by a copy of the core current, so
* bias_ok rises about 0.4 us after the current has passed half
xstale_set stale starved_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstale_clear stale ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the diode current
xstale_cap stale vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 60 fF

* bias_ok
* starved also pulls bias_ok low directly, since at 0.5 V and -40 C only starved,
* held up by the reference, still drives a gate
xok_nor_pa fresh_stack stale vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nor_pb fresh starved fresh_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nor_na fresh stale vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_nor_nb fresh starved vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok_inv2_p fresh_b fresh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_inv2_n fresh_b fresh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_inv3_p bias_ok fresh_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_inv3_n bias_ok fresh_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok_starved bias_ok starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_cap bias_ok vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, holds the kick of the driver's own edges under 20 mV

.ends bias
