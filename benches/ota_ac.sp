* ota_ac: OTA loop gain in unity gain with the driver load at full load, both ranges, and the vctrl clamp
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

* full-load vctrl of the whole pump at 200 uA, fitted over the corner supplies
.param full_load = {0.868 + 3.566 * (vdd - 1.8) - 0.94 * (vdd - 1.8) * (vdd - 1.8)}
vregulation regulation 0 {full_load}

* The pump_core netlist may be the extracted one, which has no driver_segment,
* so the segment's pull-up is repeated here. It follows vctrl without loading it.
ecopy vctrl_copy 0 vctrl 0 1
xsegment_starve segment_mid vctrl_copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment_switch segment_plate 0 segment_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsegment segment_plate 0 0.9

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

.csparam top = {full_load}
.csparam bottom = {full_load - 0.6}

.control
save v(vctrl) v(feedback) i(vsegment)
+ @m.xdut.xclamp_low.msky130_fd_pr__nfet_01v8[id] @m.xdut.xclamp_select.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xinput_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
set top = "$&top"
set bottom = "$&bottom"

* high range first, then low
foreach range high low
  * full load
  op
  let pull = @m.xdut.xclamp_low.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp_select.msky130_fd_pr__nfet_01v8[id]
  let first = @m.xdut.xinput_n.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[id]
  let vctrl_{$range}_v = v(vctrl)
  let segment_{$range}_ua = 1e6 * i(vsegment)
  let clamp_share_{$range}_pct = 100 * pull / first
  print vctrl_{$range}_v segment_{$range}_ua clamp_share_{$range}_pct
  let full = 1e6 * i(vsegment)
  set full = "$&full"

  ac dec 40 10 1g
  let gain = -v(vctrl) / v(feedback)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata loop_{$range}.txt gain_re gain_im

  * segment current where the clamp takes half of the first-stage current
  dc vregulation $top $bottom -0.005
  let pull = @m.xdut.xclamp_low.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp_select.msky130_fd_pr__nfet_01v8[id]
  let first = @m.xdut.xinput_n.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[id]
  let share = pull / first
  let segment = 1e6 * i(vsegment)
  meas dc clamp_segment_{$range}_ua find segment when share=0.5 cross=1
  let clamp_ratio_{$range} = clamp_segment_{$range}_ua / $full
  print clamp_ratio_{$range}
  alter vrange dc = 0
end
.endc
.end
