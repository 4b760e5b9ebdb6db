* bias_start: bias currents and bias_ok after enable, loaded by the OTA (a follower at 1.2 V) and the comparator
xdut en ib_ota ib_ov bias_ok vdd_bias 0 bias
xota vref vctrl vctrl vdd ib_ota_load en vdd 0 ota_amp
xov vov vref en ib_ov_load ov vdd 0 ov_comp

* supplies
vsupply vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0

* ammeters into the loads
vmeter_ota ib_ota ib_ota_load 0
vmeter_ov ib_ov ib_ov_load 0

* enable at 1 us through 1 kohm, 1 ns edge
ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 1k

* inputs at their regulation levels
vref vref_s 0 1.2
rref vref_s vref 10k
vov vov 0 1.143
cvctrl vctrl 0 1p
cbias_ok bias_ok 0 5f

* default tolerances leave a 3% charge error that settles over microseconds on
* these sub-microampere nodes, so the settling time is read at tight tolerance
.option reltol=1e-5 abstol=1e-14

.tran 0.5n 6u
.control
* every node of the block, for the junction and stress scan
save v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
save i(vmeter_ota) i(vmeter_ov) v(bias_ok) v(en)
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
set wr_singlescale
set wr_vecnames
let ib_ota = i(vmeter_ota)
let ib_ov = i(vmeter_ov)
let ok = v(bias_ok)
wrdata bias.txt ib_ota ib_ov ok
.endc
.end
