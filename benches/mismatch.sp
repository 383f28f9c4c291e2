cap_cmim units of the array and input-size NMOS under one mismatch draw
* ----------------------------------------------------------------------------
* mismatch.sp  unit capacitor and input device mismatch
* ----------------------------------------------------------------------------
.option num_threads=1

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
* Every group of one array has its own bottom-plate source, so each reads its
* own capacitance. C1 and C0 are single units. The array's ground moves with
* the bottom plates, so their wire estimates carry no current.
vtop  top   0     0.6
vss   vss   0     dc 0 ac 1
vb8   b8    0     dc 0.6 ac 1
vb7   b7    0     dc 0.6 ac 1
vb6   b6    0     dc 0.6 ac 1
vb5   b5    0     dc 0.6 ac 1
vb4   b4    0     dc 0.6 ac 1
vb3   b3    0     dc 0.6 ac 1
vb2   b2    0     dc 0.6 ac 1
vb1   b1    0     dc 0.6 ac 1
vb0   b0    0     dc 0.6 ac 1
xarr  top   b8    b7    b6    b5    b4    b3    b2    b1    b0    vss   cassar_cdac

* ----------------------------------------------------------------------------
* Input devices
* ----------------------------------------------------------------------------
* Sixteen diode-connected copies of the comparator's input device, each at
* 100 nA times W/L, so Vgs differs by the threshold mismatch.
in1   0     d1    1.6u
in2   0     d2    1.6u
in3   0     d3    1.6u
in4   0     d4    1.6u
in5   0     d5    1.6u
in6   0     d6    1.6u
in7   0     d7    1.6u
in8   0     d8    1.6u
in9   0     d9    1.6u
in10  0     d10   1.6u
in11  0     d11   1.6u
in12  0     d12   1.6u
in13  0     d13   1.6u
in14  0     d14   1.6u
in15  0     d15   1.6u
in16  0     d16   1.6u
xn1   d1    d1    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn2   d2    d2    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn3   d3    d3    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn4   d4    d4    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn5   d5    d5    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn6   d6    d6    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn7   d7    d7    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn8   d8    d8    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn9   d9    d9    0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn10  d10   d10   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn11  d11   d11   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn12  d12   d12   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn13  d13   d13   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn14  d14   d14   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn15  d15   d15   0     0     sg13_lv_nmos w=8u l=0.5u ng=4
xn16  d16   d16   0     0     sg13_lv_nmos w=8u l=0.5u ng=4

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
compose counts values 1 1 2 4 8 16 32 64 128
let units = 0
let total = 0
foreach bit 8 7 6 5 4 3 2 1 0
  let c$bit = abs(imag(i(vb$bit)))/omega
  let total = total + c$bit
  let units = units + counts[$bit]
end
let unit_mean_ff = total/units*1e15
let unit_c1_ff = c1*1e15
let unit_c0_ff = c0*1e15
let unit_diff_pct = (unit_c1_ff - unit_c0_ff)/unit_mean_ff*100

* Each group's mean unit scatters by sigma over the square root of its
* count about the mean of all 256, so the weighted spread over the nine
* groups estimates the unit sigma with eight degrees of freedom.
let spread = 0
foreach bit 8 7 6 5 4 3 2 1 0
  let spread = spread + counts[$bit]*(c$bit*1e15/counts[$bit] - unit_mean_ff)^2
end
let unit_sigma_pct = sqrt(spread/8)/unit_mean_ff*100
let unit_sigma_kit_pct = 1/sqrt(2*2)
print unit_c1_ff unit_c0_ff unit_mean_ff unit_diff_pct unit_sigma_pct unit_sigma_kit_pct

* ----------------------------------------------------------------------------
* Input devices
* ----------------------------------------------------------------------------
op
let vgs_sum = 0
let vgs_squares = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vgs_sum = vgs_sum + v(d$n)
  let vgs_squares = vgs_squares + v(d$n)^2
end
let vgs_mean_mv = vgs_sum/16*1e3
let vgs_sigma_mv = sqrt(abs(vgs_squares - vgs_sum^2/16)/15)*1e3
let vgs_1_mv = v(d1)*1e3
let vgs_2_mv = v(d2)*1e3
let vgs_diff_mv = vgs_1_mv - vgs_2_mv
let vt_sigma_kit_mv = 3.9/sqrt(8*0.5)
print vgs_1_mv vgs_2_mv vgs_diff_mv vgs_mean_mv vgs_sigma_mv vt_sigma_kit_mv
.endc
.end
