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

* during the dip; low is below half of the dipped supply
let dip = (time gt 2u) and (time le 3.01u)
let ok_low = v(bias_ok) lt 0.25
let fall = vecmin(ok_low * dip * time + (1 - ok_low * dip) * 1) - 2u
meas tran ok_end find v(bias_ok) at=3.01u

* after the return; the first 100 ns must hold bias_ok low
meas tran ok_return max v(bias_ok) from=3.01u to=3.11u
meas tran ota_final avg i(vmeter_ota) from=5.5u to=6u
meas tran ov_final avg i(vmeter_ov) from=5.5u to=6u
let back = time gt 3.02u
let off_ota = abs(i(vmeter_ota) - ota_final) gt 0.02 * ota_final
let off_ov = abs(i(vmeter_ov) - ov_final) gt 0.02 * ov_final
let settle = vecmax(((off_ota + off_ov) gt 0) * back * time) - 3.02u
let ok_high = v(bias_ok) gt half
let rise = vecmin(ok_high * back * time + (1 - ok_high * back) * 1) - 3.02u

* rail excursions of the block's own nodes over the whole run; the reference
* line carries only n+ junctions and is left out
let above = vecmax(v(bias_ok) - v(vdd))
let below = vecmax(-v(bias_ok))
foreach node en_b pgate ngate ngate_drain degen degen_mid starved sense_mid starved_b kick_on kick_mid stale fresh_stack fresh fresh_b
  let node_above = vecmax(v(xdut.$node) - v(vdd))
  let node_below = vecmax(-v(xdut.$node))
  if node_above > above
    let above = node_above
  end
  if node_below > below
    let below = node_below
  end
end

let dip_fall_ns = fall * 1e9
let dip_end_ok_v = ok_end
let return_ok_max_v = ok_return
let return_settle_us = settle * 1e6
let return_ok_us = rise * 1e6
let ib_ota_ua = ota_final * 1e6
let ib_ov_ua = ov_final * 1e6
let above_vdd_mv = above * 1e3
let below_vss_mv = below * 1e3
print dip_fall_ns dip_end_ok_v return_ok_max_v return_settle_us return_ok_us
print ib_ota_ua ib_ov_ua above_vdd_mv below_vss_mv
.endc
.end
