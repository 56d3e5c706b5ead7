* orsum bench cmp_mc: comparator (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.include /build/comparator/comparator.spice
.temp 27
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 0 pulse(0 1.8 2e-10 1e-10 1e-10 2.49e-08 5e-08)
Vcm cm 0 dc 1.01708
Vd d 0 dc 0
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn comparator
CLOADP outp vss 1e-14
CLOADN outn vss 1e-14
.save v(xdut.xp) v(xdut.xn)
.control
setseed 20250303
let orsum_run = 0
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
dowhile orsum_run < 50
  mc_source
  let orsum_lo = -0.040078125
  let orsum_hi = 0.039921875
  let orsum_s = 0
  dowhile orsum_s < 9
    let orsum_x = (orsum_lo + orsum_hi)/2
    alter vd dc = $&orsum_x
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
  let orsum_run = orsum_run + 1
end
.endc
.end
