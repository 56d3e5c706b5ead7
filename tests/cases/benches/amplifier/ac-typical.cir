* orsum bench ac: amplifier (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/amplifier/amplifier.spice
.temp 27
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
Vcm cm 0 dc 0.9
Vd d 0 dc 0 ac 1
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
.save v(outp) v(outn) i(einp) i(einn)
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
ac lin 1 1e+06 1e+06
let orsum_cp = -imag(i(einp))/(3.14159265359*1e+06)
let orsum_cn = imag(i(einn))/(3.14159265359*1e+06)
echo "RESULT C_in_p_F $&orsum_cp"
echo "RESULT C_in_n_F $&orsum_cn"
alter vclkl dc = 0
ac dec 50 100000 1e+10
let orsum_g2 = db(v(outp)-v(outn))
meas ac orsum_a2 find orsum_g2 at=100000
let orsum_tgt2 = orsum_a2 - 3
meas ac orsum_f32 when orsum_g2=$&orsum_tgt2 fall=1
echo "RESULT A_v_dB_other_clk $&orsum_a2"
echo "RESULT f_3dB_Hz_other_clk $&orsum_f32"
.endc
.end
