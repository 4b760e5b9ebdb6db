* ov_trip: output voltage at which the over-voltage comparator trips
xdivider vout trim0 trim1 trim2 trim3 vfb vov vdd 0 divider
xbias en ib_ota ib_ov bias_ok vdd 0 bias
xdut vov vref en ib_ov ov vdd 0 ov_comp

* supplies
vsupply vdd 0 {vdd}

* output ramp: 3.05 to 3.25 V and back at 10 mV/us
vout vout_s 0 pwl(0 3.05 2u 3.05 22u 3.25 24u 3.25 44u 3.05)
rout vout_s vout 10

* reference through its source impedance
vref vref_s 0 1.2
rref vref_s vref 10k

* pins
ven en_s 0 {vdd}
ren en_s en 1k
vtrim trim_s 0 0
rtrim0 trim_s trim0 1k
rtrim1 trim_s trim1 1k
rtrim2 trim_s trim2 1k
rtrim3 vdd trim3 1k
xota_load ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvfb vfb 0 50f

* flop D input
cov ov 0 5f

.tran 5n 44u
.control
save v(vout) v(ov) v(vov)
run
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vout) v(ov)
.endc
.end
