* range_change: whole pump at 25 uA, high to low range and back in the documented order
.include blocks/patina_pump.spice
xdut vdd 0 vout vref clk en range trim0 trim1 trim2 trim3 patina_pump

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1

* clock: 20 MHz, 2.5 MHz from 2 us to 26 us, through 50 ohm
* the edges are written point by point, so the solver steps through every clock edge
vfast fast 0 pwl(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {vdd} 25n {vdd}
+ 25.1n {0.9*vdd} 25.2n {0.8*vdd} 25.3n {0.7*vdd} 25.4n {0.6*vdd} 25.5n {0.5*vdd} 25.6n {0.4*vdd} 25.7n {0.3*vdd} 25.8n {0.2*vdd} 25.9n {0.1*vdd} 26n 0 50n 0) td=10n r=0
vslow slow 0 pwl(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {vdd} 200n {vdd}
+ 200.1n {0.9*vdd} 200.2n {0.8*vdd} 200.3n {0.7*vdd} 200.4n {0.6*vdd} 200.5n {0.5*vdd} 200.6n {0.4*vdd} 200.7n {0.3*vdd} 200.8n {0.2*vdd} 200.9n {0.1*vdd} 201n 0 400n 0) td=10n r=0
bclk clk_s 0 v = (time > 2u && time < 26u) ? v(slow) : v(fast)
rclk clk_s clk 50

* reference through its source impedance
vref vref_s 0 1.2
rref vref_s vref 10k

* pins: range low from 4 us to 24 us, code 8
ven high 0 {vdd}
vlow low 0 0
vrange range_s 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 24u 0 24.001u {vdd})
ren high en 1k
rrange range_s range 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 high trim3 1k

* load: 25 uA
iload vout 0 25u

* start in regulation at light load
* vctrl at 25 uA of the three corners, fitted to their supply
.param vctrl_set = {1.044 + 3.797 * (vdd - 1.8) + 1.11 * (vdd - 1.8) * (vdd - 1.8)}
.param servo=1 vout_set=3.0 buffer_set=1.1975 ctop1_set=1.8 ctop2_set=3.0 cbot1_set=0 cbot2_set=1.2
.ic v(vout)={vout_set} v(xdut.xsplit.vctrl)={vctrl_set} v(xdut.xsplit.xota.vref_ss)=1.2
+ v(xdut.xsplit.xota.vref_buf)={buffer_set} v(xdut.xsplit.xota.inn)={buffer_set} v(xdut.xsplit.xota.pi_mid)={buffer_set}
+ v(xdut.xsplit.ctop1)={ctop1_set} v(xdut.xsplit.ctop2)={ctop2_set} v(xdut.xsplit.cbot1)={cbot1_set} v(xdut.xsplit.cbot2)={cbot2_set}
* VOUT and the follower level come from an operating point in which this servo holds VOUT through
* 10 ohm where the amplifier puts vctrl at its preset; the servo is off in every transient
* it stays within 0.1 V of 3.0 V, so it cannot hold VOUT at a false balance with the amplifier cut off
bservo 0 vout i=servo*(3.0 - 0.1*tanh(v(xdut.xsplit.vctrl) - vctrl_set) - v(vout))/10

* synchronizers as a running pump has them, set on each kit flop's slave node and its inverse
.ic v(xdut.xsplit.xlogic.xrun_sync_0.a_1108_47#)={vdd} v(xdut.xsplit.xlogic.xrun_sync_0.a_1283_21#)=0 v(xdut.xsplit.xlogic.xrun_sync_1.a_1108_47#)={vdd} v(xdut.xsplit.xlogic.xrun_sync_1.a_1283_21#)=0
+ v(xdut.xsplit.xlogic.xov_sync_0.a_1108_47#)=0 v(xdut.xsplit.xlogic.xov_sync_0.a_1283_21#)={vdd} v(xdut.xsplit.xlogic.xov_sync_1.a_1108_47#)=0 v(xdut.xsplit.xlogic.xov_sync_1.a_1283_21#)={vdd}
+ v(xdut.xsplit.xlogic.xrange_sync_0.a_1108_47#)={vdd} v(xdut.xsplit.xlogic.xrange_sync_0.a_1283_21#)=0 v(xdut.xsplit.xlogic.xrange_hi.a_1108_47#)={vdd} v(xdut.xsplit.xlogic.xrange_hi.a_1283_21#)=0

* the bias core has a second, zero-current operating point: start from the running one
.nodeset v(xdut.xsplit.xbias.pgate)={vdd - 1.05} v(xdut.xsplit.xbias.ngate)=0.59

.tran 2n 30u
.control
op
let vout_balance = v(vout)
let buffer_balance = v(xdut.xsplit.xota.vref_buf)
print vout_balance buffer_balance
alterparam vout_set = $&vout_balance
alterparam buffer_set = $&buffer_balance
alterparam servo = 0
reset
save v(vout)
+ v(xdut.xsplit.xlogic.clk_in) v(en) v(xdut.xsplit.bias_ok) v(xdut.xsplit.xlogic.run_sync_0) v(xdut.xsplit.xlogic.run_sync_1) v(xdut.xsplit.ov) v(xdut.xsplit.xlogic.ov_sync_0) v(xdut.xsplit.xlogic.ov_sync_1) v(range) v(xdut.xsplit.xlogic.range_sync_0) v(xdut.xsplit.range_hi) v(xdut.xsplit.xlogic.gate_en) v(xdut.xsplit.xlogic.gate_latch)
run
set wr_singlescale
set wr_vecnames
wrdata range.txt v(vout)
wrdata logic.txt v(xdut.xsplit.xlogic.clk_in) v(en) v(xdut.xsplit.bias_ok) v(xdut.xsplit.xlogic.run_sync_0) v(xdut.xsplit.xlogic.run_sync_1) v(xdut.xsplit.ov) v(xdut.xsplit.xlogic.ov_sync_0) v(xdut.xsplit.xlogic.ov_sync_1) v(range) v(xdut.xsplit.xlogic.range_sync_0) v(xdut.xsplit.range_hi) v(xdut.xsplit.xlogic.gate_en) v(xdut.xsplit.xlogic.gate_latch)
.endc
.end
