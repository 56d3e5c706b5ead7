* orsum bench op: amplifier (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.save v(outp) v(outn) v(inp) v(inn) i(vdd)
.control
op
let orsum_isup = -i(vdd)
let orsum_vop = v(outp)
let orsum_von = v(outn)
let orsum_vcm = (v(outp)+v(outn))/2
let orsum_vdf = v(outp)-v(outn)
echo "RESULT I_supply_A $&orsum_isup"
echo "RESULT V_outp_V $&orsum_vop"
echo "RESULT V_outn_V $&orsum_von"
echo "RESULT V_out_cm_V $&orsum_vcm"
echo "RESULT V_out_diff_V $&orsum_vdf"
alter vd dc = 0.001
op
let orsum_vid = v(inp)-v(inn)
let orsum_vic = (v(inp)+v(inn))/2
echo "RESULT balun_vid_V $&orsum_vid"
echo "RESULT balun_vic_V $&orsum_vic"
.endc
.end
