.subckt patina_pump vdd vss vout vref clk en range trim0 trim1 trim2 trim3
xsplit vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vout vout vout vref clk en range trim0 trim1 trim2 trim3
+ patina_pump_split
.ends patina_pump

* the same circuit with the supply of each domain, and the supply and output
* side of each 5 V switch, on its own pin, so a testbench can split the supply
* current by block and read each switch current
.subckt patina_pump_split vdd_logic vdd_clock vdd_core vdd_charge1 vdd_charge2 vdd_bias vdd_ota
+ vdd_divider vdd_ov vss vout vout_switch1 vout_switch2 vref clk en range trim0 trim1 trim2 trim3

* control logic
xlogic clk en range ov bias_ok clk_pump range_hi vdd_logic vss pump_ctrl

* clock and switch stage
xclock clk_pump phi1 phi2 vdd_clock vss clock_gen
xcore phi1 phi2 range_hi en vctrl kick1 kick2 cbot1_d ctop1_d cbot2_d ctop2_d pw1 pw2 nw1 nw2
+ vdd_charge1 vdd_charge2 vout_switch1 vout_switch2 vout_d vdd_core vss pump_core

* regulation
xbias en ib_ota ib_ov bias_ok vdd_bias vss bias
xota vref vfb en bias_ok range_hi ib_ota vctrl vdd_ota vss ota
xdivider vout trim0 trim1 trim2 trim3 vfb vov vdd_divider vss divider
xov vov vref en ib_ov ov vdd_ov vss ov_comp

* flying capacitors, 33 units of 30 x 30 um (60 pF)
* the met3 bottom plate goes to the driven side, so its substrate
* capacitance loads the driver and not the top plate
xcfly1 ctop1 cbot1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xcfly2 ctop2 cbot2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* edge-kick capacitors, 0.9 pF: the drawn core adds about 1.2 pF to each bottom plate
xkick1_cap cbot1_d kick1 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xkick2_cap cbot2_d kick2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* output capacitor, 220 units (400 pF)
xcout vout_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=220

* well junctions of the switch stage, estimated areas
* The p-well to deep n-well junction is its zero-bias capacitance, not the kit's pw2dn
* diode. ngspice takes that diode's series resistance as 0.9 nohm, which gives a false
* operating point and a failed first time step when the p-well sits near VDD behind a
* switch. The selectors keep each p-well at or below VDD.
cpw1_dnw pw1 vdd_core {sw_pw_dnw_cj*240e-12}
cpw2_dnw pw2 vdd_core {sw_pw_dnw_cj*240e-12}
xdnw_sub vss vdd_core sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=140
* the kit has no n-well to substrate diode, so the deep n-well one stands in
xnw1_sub vss nw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100
xnw2_sub vss nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=625 perim=100

* estimated wire loads
rtop1 ctop1_d ctop1 2
rtop2 ctop2_d ctop2 2
rbot1 cbot1_d cbot1 2
rbot2 cbot2_d cbot2 2
rout vout_d vout 1
rcap vout vout_cap 0.5
cbot1_sub cbot1 vss 0.4p
cbot2_sub cbot2 vss 0.4p
cvout_wire vout vss 0.5p
cvfb_wire vfb vss 10f
cphi1_wire phi1 vss 20f
cphi2_wire phi2 vss 20f
cclk_wire clk_pump vss 10f

.ends patina_pump_split
