* orsum bench frames: spine (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=20 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/spine/spine.spice
.temp 27
.option klu
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 pulse(0 1.8 0 5e-11 5e-11 3.521429e-09 7.142857e-09)
Vcm cm 0 dc 0.9
Vd d 0 dc 0
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn spine
CLOADP outp vss 5e-13
CLOADN outn vss 5e-13
XCMPP vss outp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XCMPN vss outn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
.save i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 7.142857e-11 3.000000e-07 0 7.142857e-11
linearize i(vdd)
wrdata frames.dat i(vdd)
.endc
.end
