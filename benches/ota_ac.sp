* ota_ac: OTA loop gain in unity gain with the driver load, both ranges
xdut vin_p inn vctrl range_hi ib_ota en vdd 0 ota_amp
xbias en ib_ota ib_ov bias_ok vdd 0 bias
xload phi1 phi2 range_hi en vctrl kick1 kick2 cbot1 ctop1 cbot2 ctop2 pw1 pw2 nw1 nw2
+ vdd vdd vout vout vout vdd 0 pump_core

* supplies
vsupply vdd 0 {vdd}

* input at the reference level
vin vin_s 0 1.2
rin vin_s vin_p 10k

* loop broken at the inverting input: DC through the inductor, test signal through the capacitor
lbreak vctrl feedback 1g
cinject feedback inject 1
vinject inject 0 dc 0 ac 1

* level shift so the output sits at the regulation point with both inputs at 1.2 V
eshift inn feedback reference regulation 1
vreference reference 0 1.2

* regulation point: vctrl at which one driver segment carries its full-load 25 uA
xreplica plate 0 0 regulation 0 vdd 0 driver_segment
vplate plate 0 0.9
bservo regulation 0 v = max(0, min(1.8, 1.0 + 1e6 * (i(vplate) - 25u)))

* logic pins
ven en 0 {vdd}
vrange range_hi 0 {vdd}
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
cwire vctrl 0 30f

* switch stage held at one phase
vtop1 ctop1 0 3.0
vtop2 ctop2 0 {vdd}
vout vout 0 3.0
cbot1 cbot1 0 60p
cbot2 cbot2 0 60p

.csparam supply = {vdd}

.control
save v(vctrl) v(feedback) v(regulation)
set wr_singlescale
set wr_vecnames
op
print v(vctrl) v(regulation)
ac dec 40 10 1g
let gain = -v(vctrl) / v(feedback)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop_high.txt gain_re gain_im
alter vrange dc = 0
op
print v(vctrl) v(regulation)
ac dec 40 10 1g
let gain = -v(vctrl) / v(feedback)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop_low.txt gain_re gain_im
.endc
.end
