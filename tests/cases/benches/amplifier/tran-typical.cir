* orsum bench tran: amplifier (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/amplifier/amplifier.spice
.temp 27
.option klu
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
Vcm cm 0 dc 0.9
Vd d nz dc 0 ac 1 sin(0 0.002 100000)
Vnz nz 0 dc 0 trrandom(2 5e-09 0 4.088740000e-05 0)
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
.save v(outp) v(outn) i(vdd) i(einp)
.control
set wr_singlescale
set wr_vecnames
ac lin 101 5e+06 1.5e+07
let orsum_hm = mag(v(outp)-v(outn))
wrdata hband.dat orsum_hm
setseed 1234
reset
tran 1e-09 1.1e-05 0 2.5e-09
linearize v(outp) v(outn) i(vdd) i(einp)
wrdata tran.dat v(outp) v(outn) i(vdd) i(einp)
.endc
.end
