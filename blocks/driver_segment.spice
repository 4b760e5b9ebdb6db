.subckt driver_segment plate up_b dn vctrl vctrl_n vdd vss

* starve pfet, read by the ota clamp: sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 per segment, gate on vctrl
* about 45 uA per segment at full load (vctrl 0.87 V at tt), one unit matches the replica in pump_core
xstarve_p pull_up vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up with the starve pfet 233 ohm per driver at ss fully on
xswitch_p plate up_b pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down 167 ohm per driver at ss fully on
xswitch_n plate dn pull_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* four replica units, so both edges carry the same current
xstarve_n pull_down vctrl_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=4 ad=0.22 as=0.22 pd=2.08 ps=2.08

.ends driver_segment
