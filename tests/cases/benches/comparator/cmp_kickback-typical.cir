* orsum bench cmp_kickback: comparator (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
* driven by the amplifier cell
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/comparator/comparator.spice
.include /build/amplifier/amplifier.spice
.temp 27
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 0 pulse(0 1.8 2.5e-08 1e-10 1e-10 2.49e-08 5e-08)
Vcm acm 0 dc 0.9
Vd d 0 dc 0.001
Einp ainp acm d 0 0.5
Einn ainn acm d 0 -0.5
XAMP vdd vss ainp ainn inp inn amplifier
CLOADAP inp vss 5e-13
CLOADAN inn vss 5e-13
XDUT vdd vss inp inn clk outp outn comparator
CLOADP outp vss 1e-14
CLOADN outn vss 1e-14
.save v(inp) v(inn)
.control
set wr_singlescale
set wr_vecnames
tran 1e-11 3.25e-07 0 1e-10
wrdata kick.dat v(inp) v(inn)
.endc
.end
