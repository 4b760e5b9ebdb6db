* bias_zero: bias block from its zero-current state with enable high, then forced back to zero and released
xdut en ib_ota ib_ov bias_ok vdd_bias 0 bias
xota vref vctrl vctrl vdd ib_ota_load en vdd 0 ota_amp
xov vov vref en ib_ov_load ov vdd 0 ov_comp

* supplies
vsupply vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0

* ammeters into the loads
vmeter_ota ib_ota ib_ota_load 0
vmeter_ov ib_ov ib_ov_load 0

* enable high throughout, through 1 kohm
ven en_s 0 {vdd}
ren en_s en 1k

* inputs at their regulation levels
vref vref_s 0 1.2
rref vref_s vref 10k
vov vov 0 1.143
cvctrl vctrl 0 1p
cbias_ok bias_ok 0 5f

* the operating point is solved with the core held at zero current
.ic v(xdut.pgate)={vdd} v(xdut.ngate)=0

* the bench forces the same state again from 3 to 4 us, through 1 kohm reached
* over 200 ns, since a harder step would itself push degen below vss
vforce force 0 pwl(0 0 3u 0 3.2u 1 4u 1 4.2u 0)
bforce_p vdd xdut.pgate i = v(force) * (v(vdd) - v(xdut.pgate)) / 1k
bforce_n xdut.ngate 0 i = v(force) * v(xdut.ngate) / 1k

* settling is read at tight tolerance, as in bias_start
.option reltol=1e-5 abstol=1e-14

.tran 0.5n 6.5u
.control
* every node of the block, for the junction and stress scan
save v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
save i(vmeter_ota) i(vmeter_ov) i(vmeter_bias) v(vdd) v(force)
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
let ota = i(vmeter_ota)
let ov = i(vmeter_ov)
let ok = v(bias_ok)
let idd = i(vmeter_bias)
let force = v(force)
wrdata bias.txt ota ov ok idd force
.endc
.end
