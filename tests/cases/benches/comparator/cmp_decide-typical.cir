* orsum bench cmp_decide: comparator (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/comparator/comparator.spice
.temp 27
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 0 pulse(0 1.8 2e-10 1e-10 1e-10 2.49e-08 5e-08)
Vcm cm 0 dc 1.01708
Vd d 0 dc 0 pwl(0 0 1 0)
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn comparator
CLOADP outp vss 1e-14
CLOADN outn vss 1e-14
.save v(outp) v(outn) v(inp) v(inn) i(vdd) v(xdut.xp) v(xdut.xn)
.control
set wr_singlescale
set wr_vecnames
let orsum_th = 0
let orsum_lo_in = 0
let orsum_hi_in = 0
let orsum_lo = 0
let orsum_hi = 0
let orsum_x = 0
let orsum_n = 0
let orsum_xp = 0
let orsum_xn = 0
let orsum_s = 0
let orsum_k = 0
stop when v(xdut.xp) < 0.18
stop when v(xdut.xn) < 0.18
let orsum_lo = -0.01000244140625
let orsum_hi = 0.00999755859375
let orsum_s = 0
dowhile orsum_s < 12
  let orsum_x = (orsum_lo + orsum_hi)/2
  alter @vd[pwl] = [ 0 $&orsum_x 1 $&orsum_x ]
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  if orsum_xp < orsum_xn
    let orsum_hi = orsum_x
  else
    let orsum_lo = orsum_x
  end
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_s = orsum_s + 1
  let orsum_k = orsum_k + 1
end
let orsum_th = (orsum_lo + orsum_hi)/2
echo "RESULT threshold_V $&orsum_th"
let orsum_lo_in = orsum_th - 0.001
let orsum_hi_in = orsum_th + 0.001
delete all
alter @vd[pwl] = [ 0 -0.00500121951219512 2.0875e-06 0.00518170731707317 2.088e-06 $&orsum_lo_in 2.1375e-06 $&orsum_lo_in 2.138e-06 $&orsum_hi_in 2.1875e-06 $&orsum_hi_in 2.188e-06 $&orsum_lo_in 2.2375e-06 $&orsum_lo_in 2.238e-06 $&orsum_hi_in ]
tran 1e-11 2.3002e-06 0 1e-10
wrdata decide.dat v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
