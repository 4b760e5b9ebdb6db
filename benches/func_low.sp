* func_low: whole pump in regulation, low range, 25 uA, default trim code
.include blocks/patina_pump.spice
xdut vdd_logic vdd_clock vdd_core vdd_charge1 vdd_charge2 vdd_bias vdd_ota vdd_divider vdd_ov 0
+ vout vout_switch1 vout_switch2 vref clk en range trim0 trim1 trim2 trim3 patina_pump_split

* supplies, one source a block to split the current
vlogic vdd_logic vdd 0
vclock vdd_clock vdd 0
vcore vdd_core vdd 0
vbias vdd_bias vdd 0
vota vdd_ota vdd 0
vdivider vdd_divider vdd 0
vov vdd_ov vdd 0

* switch currents, positive forwards
vcharge1 vdd vdd_charge1 0
vcharge2 vdd vdd_charge2 0
vswitch1 vout_switch1 vout 0
vswitch2 vout_switch2 vout 0
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1

* clock at 2.5 MHz, 1 ns edges, through 50 ohm
* the edges are written point by point, so the solver steps through every clock edge
vclk clk_s 0 pwl(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {vdd} 200n {vdd}
+ 200.1n {0.9*vdd} 200.2n {0.8*vdd} 200.3n {0.7*vdd} 200.4n {0.6*vdd} 200.5n {0.5*vdd} 200.6n {0.4*vdd} 200.7n {0.3*vdd} 200.8n {0.2*vdd} 200.9n {0.1*vdd} 201n 0 400n 0) td=10n r=0
rclk clk_s clk 50

* reference through its source impedance
vref vref_s 0 1.2
rref vref_s vref 10k

* pins: enabled, low range, code 8
ven high 0 {vdd}
vlow low 0 0
ren high en 1k
rrange low range 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 high trim3 1k

* load: 25 uA
.param load=25u
iload vout 0 {load}

* start in regulation
.param vctrl_set = {0.864 + 3.432 * (vdd - 1.8) - 0.19 * (vdd - 1.8) * (vdd - 1.8)}
.param servo=1 vout_set=3.0 buffer_set=1.1975 ctop1_set=1.75 ctop2_set=3.05 cbot1_set=0 cbot2_set=1.3
.ic v(vout)={vout_set} v(xdut.vctrl)={vctrl_set} v(xdut.xota.vref_ss)=1.2
+ v(xdut.xota.vref_buf)={buffer_set} v(xdut.xota.inn)={buffer_set} v(xdut.xota.pi_mid)={buffer_set}
+ v(xdut.ctop1)={ctop1_set} v(xdut.ctop2)={ctop2_set} v(xdut.cbot1)={cbot1_set} v(xdut.cbot2)={cbot2_set}
* VOUT and the follower level come from an operating point in which this servo holds VOUT through
* 10 ohm where the amplifier puts vctrl at its preset; the servo is off in every transient
* it stays within 0.1 V of 3.0 V, so it cannot hold VOUT at a false balance with the amplifier cut off
bservo 0 vout i=servo*(3.0 - 0.1*tanh(v(xdut.vctrl) - vctrl_set) - v(vout))/10

* synchronizers as a running pump has them, set on each kit flop's slave node and its inverse
.ic v(xdut.xlogic.xrun_sync_0.a_1108_47#)={vdd} v(xdut.xlogic.xrun_sync_0.a_1283_21#)=0 v(xdut.xlogic.xrun_sync_1.a_1108_47#)={vdd} v(xdut.xlogic.xrun_sync_1.a_1283_21#)=0
+ v(xdut.xlogic.xov_sync_0.a_1108_47#)=0 v(xdut.xlogic.xov_sync_0.a_1283_21#)={vdd} v(xdut.xlogic.xov_sync_1.a_1108_47#)=0 v(xdut.xlogic.xov_sync_1.a_1283_21#)={vdd}
+ v(xdut.xlogic.xrange_sync_0.a_1108_47#)=0 v(xdut.xlogic.xrange_sync_0.a_1283_21#)={vdd} v(xdut.xlogic.xrange_hi.a_1108_47#)=0 v(xdut.xlogic.xrange_hi.a_1283_21#)={vdd}

* the bias core has a second, zero-current operating point: start from the running one
.nodeset v(xdut.xbias.pgate)={vdd - 1.05} v(xdut.xbias.ngate)=0.59

.control
op
let vout_balance = v(vout)
let buffer_balance = v(xdut.xota.vref_buf)
print vout_balance buffer_balance
alterparam vout_set = $&vout_balance
alterparam buffer_set = $&buffer_balance
alterparam servo = 0
reset
save v(xdut.vctrl) v(xdut.ctop1) v(xdut.ctop2) v(xdut.cbot1) v(xdut.cbot2)
tran 4n 10u
meas tran vctrl_found avg v(xdut.vctrl) from=8u to=10u
meas tran ctop1_found find v(xdut.ctop1) at=10u
meas tran ctop2_found find v(xdut.ctop2) at=10u
meas tran cbot1_found find v(xdut.cbot1) at=10u
meas tran cbot2_found find v(xdut.cbot2) at=10u
alterparam vctrl_set = $&vctrl_found
alterparam ctop1_set = $&ctop1_found
alterparam ctop2_set = $&ctop2_found
alterparam cbot1_set = $&cbot1_found
alterparam cbot2_set = $&cbot2_found
reset
save v(vout) v(vdd) v(xdut.phi1) v(xdut.ctop1_d) v(xdut.ctop2_d) i(vlogic) i(vclock) i(vcore) i(vcharge1) i(vcharge2) i(vbias) i(vota)
+ i(vdivider) i(vov) i(vswitch1) i(vswitch2)
+ v(xdut.xlogic.clk_in) v(en) v(xdut.bias_ok) v(xdut.xlogic.run_sync_0) v(xdut.xlogic.run_sync_1) v(xdut.ov) v(xdut.xlogic.ov_sync_0) v(xdut.xlogic.ov_sync_1) v(range) v(xdut.xlogic.range_sync_0) v(xdut.range_hi) v(xdut.xlogic.gate_en) v(xdut.xlogic.gate_latch)
tran 4n 12u
set wr_singlescale
set wr_vecnames
let supply_v = v(vdd)
let top1 = v(xdut.ctop1_d)
let top2 = v(xdut.ctop2_d)
let phase1 = v(xdut.phi1)
let charge1 = i(vcharge1)
let charge2 = i(vcharge2)
let out1 = i(vswitch1)
let out2 = i(vswitch2)
let idd_logic = -i(vlogic)
let idd_clock = -i(vclock)
let idd_core = -i(vcore) + i(vcharge1) + i(vcharge2)
let idd_bias = -i(vbias)
let idd_ota = -i(vota)
let idd_divider = -i(vdivider)
let idd_ov = -i(vov)
wrdata pump.txt v(vout) supply_v top1 top2 phase1 out1 out2 charge1 charge2
+ idd_logic idd_clock idd_core idd_bias idd_ota idd_divider idd_ov
wrdata logic.txt v(xdut.xlogic.clk_in) v(en) v(xdut.bias_ok) v(xdut.xlogic.run_sync_0) v(xdut.xlogic.run_sync_1) v(xdut.ov) v(xdut.xlogic.ov_sync_0) v(xdut.xlogic.ov_sync_1) v(range) v(xdut.xlogic.range_sync_0) v(xdut.range_hi) v(xdut.xlogic.gate_en) v(xdut.xlogic.gate_latch)
.endc
.end
