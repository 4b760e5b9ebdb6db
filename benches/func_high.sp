* func_high: whole pump in regulation, high range, 200 uA, default trim code
.include blocks/patina_pump.spice
xdut vdd_logic vdd_clock vdd_core vdd_bias vdd_ota vdd_divider vdd_ov 0 vout vref clk en range
+ trim0 trim1 trim2 trim3 patina_pump_split

* supplies, one source a block to split the current
vlogic vdd_logic vdd 0
vclock vdd_clock vdd 0
vcore vdd_core vdd 0
vbias vdd_bias vdd 0
vota vdd_ota vdd 0
vdivider vdd_divider vdd 0
vov vdd_ov vdd 0
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.1

* clock at 20 MHz, 1 ns edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_s clk 50

* reference through its source impedance
vref vref_s 0 1.2
rref vref_s vref 10k

* pins: enabled, high range, code 8
ven high 0 {vdd}
vlow low 0 0
ren high en 1k
rrange high range 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 high trim3 1k

* load: 200 uA
iload vout 0 200u

* start in regulation
* vctrl at full load of the three corners lies on one line of their supply
.param vctrl_ic = {0.874 + 3.5 * (vdd - 1.8)}
.ic v(vout)=3.0 v(xdut.vctrl)={vctrl_ic} v(xdut.xota.vref_ss)=1.2 v(xdut.xota.vref_buf)=1.2
+ v(xdut.xota.inn)=1.2 v(xdut.xota.pi_mid)=1.2
+ v(xdut.ctop1)=1.75 v(xdut.ctop2)=3.05 v(xdut.cbot1)=0 v(xdut.cbot2)=1.3

* the bias core has a second, zero-current operating point: start from the running one
.nodeset v(xdut.xbias.pgate)={vdd - 1.05} v(xdut.xbias.ngate)=0.59

.tran 1n 10u
.control
save v(vout) v(vdd) v(xdut.ctop1) v(xdut.phi1) v(xdut.ctop1_d) v(xdut.ctop2_d) v(xdut.vout_d) v(vdd_core) i(vlogic) i(vclock) i(vcore) i(vbias) i(vota) i(vdivider) i(vov)
+ @m.xdut.xcore.xout1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xcharge1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xcharge2.msky130_fd_pr__nfet_g5v0d10v5[id]
run
set wr_singlescale
set wr_vecnames
let out1 = @m.xdut.xcore.xout1.msky130_fd_pr__pfet_g5v0d10v5[id]
let out2 = @m.xdut.xcore.xout2.msky130_fd_pr__pfet_g5v0d10v5[id]
let charge1 = @m.xdut.xcore.xcharge1.msky130_fd_pr__nfet_g5v0d10v5[id]
let charge2 = @m.xdut.xcore.xcharge2.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply_v = v(vdd)
let top1 = v(xdut.ctop1)
let phase1 = v(xdut.phi1)
let core_top1 = v(xdut.ctop1_d)
let core_top2 = v(xdut.ctop2_d)
let core_out = v(xdut.vout_d)
let core_supply = v(vdd_core)
let idd_logic = -i(vlogic)
let idd_clock = -i(vclock)
let idd_core = -i(vcore)
let idd_bias = -i(vbias)
let idd_ota = -i(vota)
let idd_divider = -i(vdivider)
let idd_ov = -i(vov)
wrdata pump.txt v(vout) supply_v top1 phase1 out1 out2 charge1 charge2 core_top1 core_top2 core_out core_supply
+ idd_logic idd_clock idd_core idd_bias idd_ota idd_divider idd_ov
.endc
.end
