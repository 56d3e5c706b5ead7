* orsum bench noise: amplifier (schematic) at typical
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
.save v(outp) v(outn) inoise_spectrum onoise_spectrum
.control
ac lin 1 1e+07 1e+07
let orsum_h = mag(v(outp)-v(outn))
echo "RESULT A_v_noise_Hz $&orsum_h"
noise v(outp,outn) vd lin 1 1e+07 1e+07
let orsum_vin = inoise_spectrum
let orsum_von = onoise_spectrum
echo "RESULT v_n_V_per_rtHz $&orsum_vin"
echo "RESULT v_n_out_V_per_rtHz $&orsum_von"
.endc
.end
