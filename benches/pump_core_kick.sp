* pump_core_kick: bottom-plate step from the edge kick alone, drivers starved off
xdut phi1 phi2 seg_hi en vctrl kick1 kick2 cbot1 ctop1 cbot2 ctop2 pw1 pw2 nw1 nw2
+ vdd_charge1 vdd_charge2 vout_switch1 vout_switch2 vout vdd 0 pump_core

* supply and output
* The switch ports are left open on 1 Gohm, so the top plates are free as they are
* between the switches' clamps. On their 0 V sources the clamped top plates take the
* kick's charge into the flying capacitors and the bottom plate moves only tens of mV.
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1
rcharge1 vdd vdd_charge1 1g
rcharge2 vdd vdd_charge2 1g
vout_s vout_pin 0 3.0
rout vout_pin vout 1k
rswitch1 vout_switch1 vout 1g
rswitch2 vout_switch2 vout 1g

* flying capacitors with their bottom-plate parasitic
xcfly1 ctop1 cbot1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xcfly2 ctop2 cbot2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
cbot1_sub cbot1 0 0.4p
cbot2_sub cbot2 0 0.4p

* kick capacitors
xkick1_cap cbot1 kick1 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xkick2_cap cbot2 kick2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* well junctions, as at the top level
cpw1_dnw pw1 vdd {sw_pw_dnw_cj*240e-12}
cpw2_dnw pw2 vdd {sw_pw_dnw_cj*240e-12}
xdnw_sub 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=140
xnw1_sub 0 nw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100
xnw2_sub 0 nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100

* output capacitor
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=220

* phases at 20 MHz, 0.2 ns edges, 0.3 ns apart at half swing, through 200 ohm
vphi1 phi1_s 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 24.5n 50n)
vphi2 phi2_s 0 pulse(0 {vdd} 25.2n 0.2n 0.2n 24.5n 50n)
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200

* enabled, high range, vctrl at vdd
ven en 0 {vdd}
vseg seg_hi 0 {vdd}
vvctrl vctrl 0 {vdd}

* plate 1 charged to vdd, plate 2 at the output, as before a phi1 edge
.ic v(vout)=3.0 v(ctop1)={vdd} v(cbot1)=0 v(kick1)=0 v(ctop2)=3.0 v(cbot2)={vdd} v(kick2)={vdd}

.control
save v(cbot1) v(cbot2) v(ctop1) v(ctop2) v(kick1) v(kick2)
tran 0.05n 75n
wrdata kick.txt v(cbot1) v(cbot2) v(ctop1) v(ctop2)

* step of cbot1 on the second phi1 edge
meas tran plate_before find v(cbot1) at=49.5n
meas tran plate_after find v(cbot1) at=74n
let kick_step_v = plate_after - plate_before
echo "kick_step_v = $&kick_step_v"
.endc
.end
