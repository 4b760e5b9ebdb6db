* pump_core_drive: switch stage alone with its loads, drivers fully on
xdut phi1 phi2 seg_hi en vctrl kick1 kick2 cbot1 ctop1 cbot2 ctop2 pw1 pw2 nw1 nw2
+ vdd_charge1 vdd_charge2 vout_switch1 vout_switch2 vout vdd 0 pump_core

* supply, and the switch ports through their own sources
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1
vcharge1 vdd vdd_charge1 0
vcharge2 vdd vdd_charge2 0
vswitch1 vout_switch1 vout 0
vswitch2 vout_switch2 vout 0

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

* output capacitor and load
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=220
.param mode = 0
.param load = {mode == 0 ? 200u : 100u}
iload vout 0 {load}

* phases at 20 MHz, 0.2 ns edges, 0.3 ns apart at half swing, through 200 ohm
vphi1 phi1_s 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 24.5n 50n)
vphi2 phi2_s 0 pulse(0 {vdd} 25.2n 0.2n 0.2n 24.5n 50n)
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200

* enabled, high range, drivers fully on
ven en 0 {vdd}
vseg seg_hi 0 {vdd}
vvctrl vctrl 0 0

* start from the settled cycle before a phi1 edge
* The output is preset at each corner's settled value, so a short run settles to 0.1 mV.
.param vout_full = {vdd < 1.75 ? 3.205 : vdd < 1.85 ? 3.410 : 3.604}
.param vout_half = {vdd < 1.75 ? 3.298 : vdd < 1.85 ? 3.488 : 3.674}
.param vout_ic = {mode == 0 ? vout_full : vout_half}
.ic v(vout)={vout_ic} v(ctop1)={vdd - 0.05} v(cbot1)=0 v(kick1)=0
+ v(ctop2)={vout_ic + 0.05} v(cbot2)={vdd} v(kick2)={vdd}

.control
save v(vout) v(cbot1) v(cbot2) v(ctop1) v(ctop2)

* full drive at 200 uA and at 100 uA, each mean over ten periods
tran 0.1n 1.2u
wrdata full_load.txt v(vout)
meas tran vout_full_v avg v(vout) from=0.7u to=1.2u
set full = "$&vout_full_v"
alterparam mode = 1
reset
tran 0.1n 1.2u
wrdata half_load.txt v(vout)
meas tran vout_half_v avg v(vout) from=0.7u to=1.2u
let rout_ohm = (vout_half_v - $full) / 100u
echo "rout_ohm = $&rout_ohm"

.endc
.end
