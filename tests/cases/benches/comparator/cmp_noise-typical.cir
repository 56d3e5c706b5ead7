* orsum bench cmp_noise: comparator (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=1 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/comparator/comparator.spice
.temp 27
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 1.8 pulse(0 1.8 2e-10 1e-10 1e-10 2.49e-08 5e-08)
Vcm cm 0 dc 1.01708
Vd d nz dc 0 ac 1 pwl(0 0.001 1 0.001)
Vnz nz 0 dc 0 trrandom(2 1 0 0 0)
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn comparator
CLOADP outp vss 1e-14
CLOADN outn vss 1e-14
RHDP xdut.dp vdd 1e+15 noisy=0
RHDN xdut.dn vdd 1e+15 noisy=0
.save v(clk) v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) inoise_spectrum onoise_spectrum
.control
set wr_singlescale
set wr_vecnames
setseed 4242
let orsum_tint = 0
let orsum_fnb = 0
let orsum_g = 0
let orsum_en = 0
let orsum_eo = 0
let orsum_vb = 0
let orsum_mu0 = 0
let orsum_sa = 0
let orsum_sig = 0
let orsum_j = 0
let orsum_l0 = 0
let orsum_l1 = 0
let orsum_l2 = 0
let orsum_l3 = 0
let orsum_l4 = 0
let orsum_lo = 0
let orsum_hi = 0
let orsum_x = 0
let orsum_n = 0
let orsum_xp = 0
let orsum_xn = 0
let orsum_s = 0
let orsum_k = 0
reset
tran 5e-13 2.25e-09 0 5e-13
let orsum_dcm = (v(xdut.dp)+v(xdut.dn))/2
meas tran orsum_tc when v(clk)=0.9 rise=1
meas tran orsum_te when orsum_dcm=0.9 fall=1
let orsum_tint = orsum_te - orsum_tc
echo "RESULT T_int_s $&orsum_tint"
destroy all
alter rhdp r = 100
alter rhdn r = 100
op
let orsum_vb = (v(xdut.dp)+v(xdut.dn))/2
echo "RESULT V_int_bias_V $&orsum_vb"
let orsum_fnb = 1/(2*orsum_tint)
ac lin 1 $&orsum_fnb $&orsum_fnb
let orsum_g = mag(v(xdut.dp)-v(xdut.dn))
echo "RESULT gain_int $&orsum_g"
noise v(xdut.dp,xdut.dn) vd lin 1 $&orsum_fnb $&orsum_fnb
let orsum_en = inoise_spectrum
let orsum_eo = onoise_spectrum
echo "RESULT v_n_density_V_per_rtHz $&orsum_en"
echo "RESULT v_n_out_density_V_per_rtHz $&orsum_eo"
destroy all
alter rhdp r = 1e+15
alter rhdn r = 1e+15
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
let orsum_mu0 = (orsum_lo + orsum_hi)/2
echo "RESULT threshold_V $&orsum_mu0"
let orsum_sa = orsum_en/sqrt(2*orsum_tint)
let orsum_l0 = orsum_mu0 + orsum_sa*(-1.9)
echo "RESULT level_0 $&orsum_l0"
let orsum_l1 = orsum_mu0 + orsum_sa*(-0.9)
echo "RESULT level_1 $&orsum_l1"
let orsum_l2 = orsum_mu0 + orsum_sa*(0.1)
echo "RESULT level_2 $&orsum_l2"
let orsum_l3 = orsum_mu0 + orsum_sa*(1.1)
echo "RESULT level_3 $&orsum_l3"
let orsum_l4 = orsum_mu0 + orsum_sa*(2.1)
echo "RESULT level_4 $&orsum_l4"
delete all
alter @vd[pwl] = [ 0 $&orsum_l2 3.75e-08 $&orsum_l2 3.8e-08 $&orsum_l0 8.75e-08 $&orsum_l0 8.8e-08 $&orsum_l2 1.375e-07 $&orsum_l2 1.38e-07 $&orsum_l4 1.875e-07 $&orsum_l4 1.88e-07 $&orsum_l1 2.375e-07 $&orsum_l1 2.38e-07 $&orsum_l3 2.875e-07 $&orsum_l3 2.88e-07 $&orsum_l0 3.375e-07 $&orsum_l0 3.38e-07 $&orsum_l4 3.875e-07 $&orsum_l4 3.88e-07 $&orsum_l3 4.375e-07 $&orsum_l3 4.38e-07 $&orsum_l1 ]
tran 1e-11 5.002e-07 0 1e-10
wrdata spread.dat v(outp) v(outn)
destroy all
stop when v(xdut.xp) < 0.18
stop when v(xdut.xn) < 0.18
let orsum_sig = orsum_en/sqrt(4e-11)
alter @vnz[trrandom] = [ 2 2e-11 1.7e-10 $&orsum_sig 0 ]
alter @vd[pwl] = [ 0 $&orsum_l0 1 $&orsum_l0 ]
let orsum_j = 0
dowhile orsum_j < 100
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_j = orsum_j + 1
  let orsum_k = orsum_k + 1
end
alter @vd[pwl] = [ 0 $&orsum_l1 1 $&orsum_l1 ]
let orsum_j = 0
dowhile orsum_j < 100
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_j = orsum_j + 1
  let orsum_k = orsum_k + 1
end
alter @vd[pwl] = [ 0 $&orsum_l2 1 $&orsum_l2 ]
let orsum_j = 0
dowhile orsum_j < 100
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_j = orsum_j + 1
  let orsum_k = orsum_k + 1
end
alter @vd[pwl] = [ 0 $&orsum_l3 1 $&orsum_l3 ]
let orsum_j = 0
dowhile orsum_j < 100
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_j = orsum_j + 1
  let orsum_k = orsum_k + 1
end
alter @vd[pwl] = [ 0 $&orsum_l4 1 $&orsum_l4 ]
let orsum_j = 0
dowhile orsum_j < 100
  tran 1e-11 2.025e-08 0 1e-10
  let orsum_n = length(time) - 1
  let orsum_xp = v(xdut.xp)[orsum_n]
  let orsum_xn = v(xdut.xn)[orsum_n]
  echo "RESULT xp_$&orsum_k $&orsum_xp"
  echo "RESULT xn_$&orsum_k $&orsum_xn"
  destroy all
  let orsum_j = orsum_j + 1
  let orsum_k = orsum_k + 1
end
.endc
.end
