.subckt ota_amp inp inn out range_hi ib en vdd vss

* enable and range decode
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_nand_pa high_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_pb high_b range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_na high_b en high_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_nb high_stack range_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_p high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_n high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias mirror, unit 0.25 uA at w=1 l=2
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_pass ib high bias_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_ground bias_high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input stage, 6 uA high and 0.75 uA low
xtail_low tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_high tail bias_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n mirror inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 22 at 3 uA
xinput_p stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for pair headroom at ss, l=1 for gain
xload_out stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage, 12 uA high and 1.5 uA low
xdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the load density, gm 0.2 mS
xsink_low out ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_high out bias_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
xcomp_cap out comp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, gbw 32 MHz
xnull_high stage1 null_mid vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 7 kohm, about 1.4/gm of xdrive
xnull_low null_mid comp vss sky130_fd_pr__res_high_po w=0.69 l=105 $ 50 kohm, eight times in the low range
xnull_short null_mid high_b comp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable
xout_off out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstage1_off stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold vctrl high while the input pair carries no current
* sense falls when the diode side of the pair loses its current, either below
* the common-mode range or with vfb far above inn, and both want vctrl high
xsense_p sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the diode current
xsense_low sense ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trips below a third of the diode current
xsense_high sense bias_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_off sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_up out sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vctrl within 0.2 V of vdd against the 12 uA sink

* vctrl clamp
* An eighth of a driver segment feeds the knee, a resistor beside a diode, so the
* diode conducts above a vgs/r threshold that tracks the starving device over the
* corners. A copy of the diode current is rectified against an offset from ib, so
* the pull on stage1 stays at zero up to the knee and then rises linearly.
xclamp_starve clamp_mid out vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclamp_switch knee vss clamp_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xknee_res knee vss vss sky130_fd_pr__res_high_po w=0.69 l=220 $ 104 kohm, pull starts near 80 uA a segment
xknee_diode knee knee vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xknee_copy clamp_sum knee vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rectifier
xsum_diode clamp_sum clamp_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.35 for speed, l=0.15 leaks at the drain
xsum_out clamp_gate clamp_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_offset clamp_gate ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, over three times the diode current at full load
* The resistor keeps the clamp_gate pole above about 80 MHz just past the
* threshold, where the diode alone carries almost nothing. Narrow for low
* capacitance.
xclamp_res clamp_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm

* pull, 0.5/0.15 units: four in the diode, one low, eight in the high range
xclamp_diode clamp_gate clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclamp_low stage1 clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclamp_high clamp_drain clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=7 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gain 2 in all, loop crossing near the main loop's
xclamp_select stage1 high clamp_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota_amp


.subckt ota vref vfb en bias_ok range_hi ib vctrl vdd vss

* run decode
* The amplifier, the follower and the soft start run only while both EN and
* bias_ok are high, so a bias that recovers after a supply dip restarts from
* a discharged soft start with vctrl held at VDD.
xrun_nand_pa run_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_nand_pb run_b bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_nand_na run_b en run_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_nand_nb run_stack bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_inv_p run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_inv_n run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* range decode
xhigh_nand_pa high_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_pb high_b range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_na high_b en high_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_nand_nb high_stack range_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_p high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_inv_n high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* soft start
xref_switch vref run_b vref_in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoft_r1 vref_in soft_a vss sky130_fd_pr__res_high_po w=0.69 l=142
xsoft_r2 soft_a soft_b vss sky130_fd_pr__res_high_po w=0.69 l=142
xsoft_r3 soft_b soft_c vss sky130_fd_pr__res_high_po w=0.69 l=142
xsoft_r4 soft_c vref_ss vss sky130_fd_pr__res_high_po w=0.69 l=142
xsoft_cap vref_ss vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF, 2.8 us with 270 kohm and the 10 kohm source
xsoft_reset vref_ss run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference buffer, two-stage follower
* the pi network returns the charge of ci through rin, so rin is driven from
* this follower to keep it off the soft-start capacitor
xbuffer_tail buffer_tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_in_n buffer_mirror vref_buf buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_in_p buffer_stage1 vref_ss buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_diode buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_load buffer_stage1 buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_drive vref_buf buffer_stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 uA, 1.5 kohm output at 1 MHz
xbuffer_sink vref_buf ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_cap vref_buf buffer_comp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, gbw 11 MHz
xbuffer_null buffer_stage1 buffer_comp vss sky130_fd_pr__res_high_po w=0.69 l=35

* buffer held low while its pair carries no current
* a small bleed on the diode side pushes buffer_stage1 up when the pair is off,
* at the cost of about 1 mV of offset that the trim removes
* two l=10 devices in series rather than one l=20: the kit's l=20 bin fails to
* evaluate at zero drain voltage at ss, which stopped a power-up from zero supply
xbuffer_bleed buffer_mirror ib bleed_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_bleed_tail bleed_mid ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the bias collapse on disable pulls the long bleed pair's middle 0.48 V below
* ground through its gate capacitance, so it is held at ground while not running
xbleed_keeper bleed_mid run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_off buffer_stage1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_reset vref_buf run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pi network, 33.5 kohm units, kp = 1 + 5/2
* Ci sits between two parts of Rz. While the pump is disabled or held off the
* network spans the rails (vctrl at VDD, vref_buf at ground), and any fast step
* of vctrl or of the follower then divides along the string, so the nodes that
* reach a transistor (inn, rz_inner, rz_outer) stay within the rails. With Ci
* on vctrl its plate followed vctrl, 1.25 V below ground at start-up and 0.6 V
* above VDD on disable.
xrin1 vref_buf rin_a vss sky130_fd_pr__res_high_po w=0.69 l=70
xrin2 rin_a rin_c vss sky130_fd_pr__res_high_po w=0.69 l=70
xrz1 rz_inner rz_a vss sky130_fd_pr__res_high_po w=0.69 l=105.6
xrz2 rz_a pi_mid vss sky130_fd_pr__res_high_po w=0.69 l=105.6
xci pi_mid ci_rz sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7 $ 6.2 pF, zero at 110 kHz with rin and rz
xrz3 ci_rz rz_b vss sky130_fd_pr__res_high_po w=0.69 l=70
xrz4 rz_b rz_outer vss sky130_fd_pr__res_high_po w=0.69 l=70

* seven times more of each resistor in the low range
* The range switches sit at the ends of the Rz string, next to inn and vctrl,
* and are complementary because vctrl is 0.54 V at the slow corner, where the
* lvt pfet alone is off. Equal pfet and nfet gate areas cancel their charge at
* the enable edge.
xrin_low1 rin_c rin_l1 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low2 rin_l1 rin_l2 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low3 rin_l2 rin_l3 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low4 rin_l3 rin_l4 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low5 rin_l4 rin_l5 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low6 rin_l5 rin_l6 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_low7 rin_l6 inn vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrin_short rin_c high_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin_short_n rin_c high inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz_inner_low1 inn rz_inner_l1 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low2 rz_inner_l1 rz_inner_l2 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low3 rz_inner_l2 rz_inner_l3 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low4 rz_inner_l3 rz_inner_l4 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low5 rz_inner_l4 rz_inner_l5 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low6 rz_inner_l5 rz_inner_l6 vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_low7 rz_inner_l6 rz_inner vss sky130_fd_pr__res_high_po w=0.69 l=212.3
xrz_inner_short inn high_b rz_inner vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz_inner_short_n inn high rz_inner vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz_outer_low1 rz_outer rz_outer_l1 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low2 rz_outer_l1 rz_outer_l2 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low3 rz_outer_l2 rz_outer_l3 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low4 rz_outer_l3 rz_outer_l4 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low5 rz_outer_l4 rz_outer_l5 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low6 rz_outer_l5 rz_outer_l6 vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_low7 rz_outer_l6 vctrl vss sky130_fd_pr__res_high_po w=0.69 l=141.1
xrz_outer_short rz_outer high_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz_outer_short_n rz_outer high vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier, vfb on the non-inverting input
xamp vfb inn vctrl range_hi ib run vdd vss ota_amp

.ends ota
