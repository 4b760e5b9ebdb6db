* disabled: supply current of the whole pump with enable low and the clock running
.include blocks/patina_pump.spice
xdut vdd 0 vout vref clk en range trim0 trim1 trim2 trim3 patina_pump

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1

* clock at 20 MHz, 1 ns edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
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
