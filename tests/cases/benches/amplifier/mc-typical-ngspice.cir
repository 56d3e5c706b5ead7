* orsum bench mc: amplifier (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.include /build/amplifier/amplifier.spice
.temp 27
.option klu
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
Vcm cm 0 dc 0.9
Vd d 0 dc 0
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn outp outn amplifier
CLOADP outp vss 5e-13
CLOADN outn vss 5e-13
.include /build/comparator/comparator.spice
VDDL vddl 0 dc 1.8
VCLKL clkl 0 dc 1.8
XLOAD vddl vss outp outn clkl ldoutp ldoutn comparator
.nodeset v(ldoutp)=0 v(ldoutn)=1.8
.save v(outp) v(outn)
.control
setseed 20250101
let orsum_run = 0
let orsum_a = 0
let orsum_x = 0
let orsum_dx = 0
let orsum_it = 0
dowhile orsum_run < 50
  reset
  dc vd -0.001 0.001 0.001
  let orsum_vo = v(outp)-v(outn)
  let orsum_a = (orsum_vo[2]-orsum_vo[0])/0.002
  let orsum_x = -orsum_vo[1]/orsum_a
  let orsum_it = 0
  dowhile orsum_it < 3
    alter vd dc = $&orsum_x
    op
    let orsum_dx = -(v(outp)-v(outn))/orsum_a
    let orsum_x = orsum_x + orsum_dx
    let orsum_it = orsum_it + 1
  end
  echo "RESULT x_$&orsum_run $&orsum_x"
  echo "RESULT a_$&orsum_run $&orsum_a"
  echo "RESULT dx_$&orsum_run $&orsum_dx"
  destroy all
  let orsum_run = orsum_run + 1
end
.endc
.end
