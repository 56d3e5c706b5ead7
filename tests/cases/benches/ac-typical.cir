* orsum bench ac: spine (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=20 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/spine/spine.spice
.temp 27
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 1.8
Vcm cm 0 dc 0.9
Vd d 0 dc 0 ac 1
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn spine
CLOADP outp vss 5e-13
CLOADN outn vss 5e-13
XCMPP vss outp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XCMPN vss outn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
.save v(outp) v(outn)
.control
ac dec 50 100000 1e+10
let orsum_g = v(outp)-v(outn)
let orsum_gdb = db(orsum_g)
let orsum_gre = real(orsum_g)
let orsum_gim = imag(orsum_g)
meas ac orsum_a find orsum_gdb at=100000
meas ac orsum_re find orsum_gre at=100000
meas ac orsum_im find orsum_gim at=100000
let orsum_tgt = orsum_a - 3
meas ac orsum_f3 when orsum_gdb=$&orsum_tgt fall=1
let orsum_max = vecmax(orsum_gdb)
echo "RESULT A_v_dB $&orsum_a"
echo "RESULT A_v_re $&orsum_re"
echo "RESULT A_v_im $&orsum_im"
echo "RESULT f_3dB_Hz $&orsum_f3"
echo "RESULT A_v_max_dB $&orsum_max"
.endc
.end
