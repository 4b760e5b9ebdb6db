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
save i(vmeter_ota) i(vmeter_ov) i(vmeter_bias) v(vdd) v(bias_ok) v(ib_ota) v(ib_ov)
+ v(xdut.en_b) v(xdut.pgate) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.degen) v(xdut.degen_mid)
+ v(xdut.starved) v(xdut.sense_mid) v(xdut.starved_b) v(xdut.kick_on) v(xdut.kick_mid)
+ v(xdut.stale) v(xdut.fresh_stack) v(xdut.fresh) v(xdut.fresh_b)
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(bias_ok) v(en) v(ib_ota) v(ib_ov) v(vdd_bias) v(xdut.degen) v(xdut.en_b) v(xdut.fresh) v(xdut.fresh_b) v(xdut.fresh_stack) v(xdut.kick_mid) v(xdut.kick_on) v(xdut.ngate) v(xdut.ngate_drain) v(xdut.pgate) v(xdut.ref_top) v(xdut.sense_mid) v(xdut.stale) v(xdut.starved) v(xdut.starved_b)
let supply = v(vdd)[0]
let half = supply / 2

* start from zero, final values over 2.5 to 3 us
meas tran ota_start avg i(vmeter_ota) from=2.5u to=3u
meas tran ov_start avg i(vmeter_ov) from=2.5u to=3u
let early = time le 3u
let off_ota = abs(i(vmeter_ota) - ota_start) gt 0.02 * ota_start
let off_ov = abs(i(vmeter_ov) - ov_start) gt 0.02 * ov_start
let start_settle = vecmax(((off_ota + off_ov) gt 0) * early * time)
let ok_high = v(bias_ok) gt half
let start_ok = vecmin(ok_high * early * time + (1 - ok_high * early) * 1)

* forced to zero from 3 us; the delay of bias_ok is read from the moment the
* current to the OTA falls below half
let held = (time gt 3u) and (time le 4u)
let ota_low = i(vmeter_ota) lt 0.5 * ota_start
let ok_low = v(bias_ok) lt half
let drop_current = vecmin(ota_low * held * time + (1 - ota_low * held) * 1)
let drop_ok = vecmin(ok_low * held * time + (1 - ok_low * held) * 1) - drop_current

* released at 4 us, final values over the last 0.5 us
meas tran ota_final avg i(vmeter_ota) from=6u to=6.5u
meas tran ov_final avg i(vmeter_ov) from=6u to=6.5u
let late = time gt 4u
let off_ota = abs(i(vmeter_ota) - ota_final) gt 0.02 * ota_final
let off_ov = abs(i(vmeter_ov) - ov_final) gt 0.02 * ov_final
let recover_settle = vecmax(((off_ota + off_ov) gt 0) * late * time) - 4u
let recover_ok = vecmin(ok_high * late * time + (1 - ok_high * late) * 1) - 4u
meas tran idd_bias avg i(vmeter_bias) from=6u to=6.5u

* rail excursions of the block's own nodes outside the forced window, where the
* bench's pull on ngate moves degen itself; the reference line carries only n+
* junctions and is left out
let free = (time lt 3u) or (time gt 4u)
let above = vecmax((v(bias_ok) - v(vdd)) * free)
let below = vecmax(-v(bias_ok) * free)
foreach node en_b pgate ngate ngate_drain degen degen_mid starved sense_mid starved_b kick_on kick_mid stale fresh_stack fresh fresh_b
  let node_above = vecmax((v(xdut.$node) - v(vdd)) * free)
  let node_below = vecmax(-v(xdut.$node) * free)
  if node_above > above
    let above = node_above
  end
  if node_below > below
    let below = node_below
  end
end

let start_settle_us = start_settle * 1e6
let start_ok_us = start_ok * 1e6
let drop_ok_ns = drop_ok * 1e9
let recover_settle_us = recover_settle * 1e6
let recover_ok_us = recover_ok * 1e6
let ib_ota_ua = ota_final * 1e6
let ib_ov_ua = ov_final * 1e6
let idd_ua = idd_bias * 1e6
let above_vdd_mv = above * 1e3
let below_vss_mv = below * 1e3
print start_settle_us start_ok_us drop_ok_ns recover_settle_us recover_ok_us
print ib_ota_ua ib_ov_ua idd_ua above_vdd_mv below_vss_mv
.endc
.end
