* divider_dc: output-referred trim codes of the divider at VOUT = 3.000 V
xdut vout trim0 trim1 trim2 trim3 vfb vov vdd 0 divider

* supplies
vsupply vdd 0 {vdd}
vout vout 0 3.0

* trim pins through 1 kohm
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k

* OTA input pair gate as the vfb load
cload vfb 0 50f

.csparam supply = {vdd}

.control
shell rm -f codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  op
  let feedback = v(vfb)
  let overvoltage = v(vov)
  echo "$code $&feedback $&overvoltage" >> codes.txt
end
.endc
.end
