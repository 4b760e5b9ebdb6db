* bias_dip: bias block through a supply dip to 0.5 V for 1 us, enable following the supply
xdut en ib_ota ib_ov bias_ok vdd_bias 0 bias
xota vref vctrl vctrl vdd ib_ota_load en vdd 0 ota_amp
xov vov vref en ib_ov_load ov vdd 0 ov_comp

* supply dips from 2 to 3.01 us, 10 ns edges
vsupply vdd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0.5 3.01u 0.5 3.02u {vdd})
vmeter_bias vdd vdd_bias 0

* ammeters into the loads
vmeter_ota ib_ota ib_ota_load 0
vmeter_ov ib_ov ib_ov_load 0

* enable follows the supply through 1 kohm
ren vdd en 1k

* inputs at their regulation levels
vref vref_s 0 1.2
rref vref_s vref 10k
vov vov 0 1.143
cvctrl vctrl 0 1p
cbias_ok bias_ok 0 5f

.option reltol=1e-5 abstol=1e-14

.tran 0.5n 6u
.control
* every node of the block, for the junction and stress scan
save v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
save i(vmeter_ota) i(vmeter_ov) i(vmeter_bias) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
let ota = i(vmeter_ota)
let ov = i(vmeter_ov)
let ok = v(bias_ok)
let idd = i(vmeter_bias)
let supply = v(vdd)
wrdata bias.txt ota ov ok idd supply
.endc
.end
