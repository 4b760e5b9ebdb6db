* disabled: supply current of the whole pump with enable low and the clock running
.include blocks/patina_pump.spice
xdut vdd 0 vout vref clk en range trim0 trim1 trim2 trim3 patina_pump

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1

* clock at 20 MHz, 1 ns edges, through 50 ohm
* the edges are written point by point, so the solver steps through every clock edge
vclk clk_s 0 pwl(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {vdd} 25n {vdd}
+ 25.1n {0.9*vdd} 25.2n {0.8*vdd} 25.3n {0.7*vdd} 25.4n {0.6*vdd} 25.5n {0.5*vdd} 25.6n {0.4*vdd} 25.7n {0.3*vdd} 25.8n {0.2*vdd} 25.9n {0.1*vdd} 26n 0 50n 0) td=10n r=0
rclk clk_s clk 50

* reference through its source impedance
vref vref_s 0 1.2
rref vref_s vref 10k

* pins: enable low, high range, code 8
ven en_s 0 0
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k
vlow low 0 0
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 range_s trim3 1k

* photodiode bias leakage stands in for the load
rload vout 0 100meg

.tran 1n 3u
.control
save i(vsupply) v(vout)
run
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
wrdata supply.txt idd v(vout)
.endc
.end
