cassar SAR control, conversions ended by CLK
* ----------------------------------------------------------------------------
* stall.sp  SAR control conversions ended by CLK through d_cosim
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear reltol=1e-4
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/sar.spice
.param vddd=1.2
.temp 27

* supplies
vddd vddd 0 pwl(0 0 100n {vddd})
vssd vssd 0 0

* reset and clock
* sampling instants at 2, 12, 22 and 32 us, CLK rises at 9, 19, 29 and 39 us
vrst rst_s 0 pwl(0 0 100n 0 102n {vddd} 200n {vddd} 202n 0 1u 0 1002n {vddd})
rrst rst_s rst_n 1k
vclk clk_s 0 pwl(0 0 100n 0 102n {vddd} 2u {vddd} 2002n 0 9u 0 9002n {vddd}
+ 12u {vddd} 12002n 0 19u 0 19002n {vddd} 22u {vddd} 22002n 0 29u 0
+ 29002n {vddd} 32u {vddd} 32002n 0 39u 0 39002n {vddd})
rclk clk_s clk 100

* comparator emulation
* first conversion: D1 ... D3 = 0 1 1, then the comparator hangs at D4 (448);
* a late decision of 0 completes at 9.23 us, in the track phase, and must
* be ignored
* second and third conversions: the comparator hangs at D1 (512)
* fourth conversion: D1 ... D9 = 1 1 0 0 1 0 1 1 0, then it hangs at D10 (813)
vready ready_s 0 pwl(0 0 2300n 0 2302n {vddd} 2330n {vddd} 2332n 0 2600n 0
+ 2602n {vddd} 2630n {vddd} 2632n 0 2900n 0 2902n {vddd} 2930n {vddd} 2932n 0
+ 9200n 0 9202n {vddd} 9230n {vddd} 9232n 0 32300n 0 32302n {vddd}
+ 32330n {vddd} 32332n 0 32600n 0 32602n {vddd} 32630n {vddd} 32632n 0
+ 32900n 0 32902n {vddd} 32930n {vddd} 32932n 0 33200n 0 33202n {vddd}
+ 33230n {vddd} 33232n 0 33500n 0 33502n {vddd} 33530n {vddd} 33532n 0
+ 33800n 0 33802n {vddd} 33830n {vddd} 33832n 0 34100n 0 34102n {vddd}
+ 34130n {vddd} 34132n 0 34400n 0 34402n {vddd} 34430n {vddd} 34432n 0
+ 34700n 0 34702n {vddd} 34730n {vddd} 34732n 0)
rready ready_s ready 1k
vdec dec_s 0 pwl(0 0 100n 0 102n {vddd} 2310n {vddd} 2312n 0 2610n 0
+ 2612n {vddd} 9210n {vddd} 9212n 0 32310n 0 32312n {vddd} 32910n {vddd}
+ 32912n 0 33510n 0 33512n {vddd} 33810n {vddd} 33812n 0 34110n 0
+ 34112n {vddd} 34710n {vddd} 34712n 0)
rdec dec_s dec 1k

* SAR control with driver-sized loads
xsar clk rst_n ready dec en up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vddd vssd
+ cassar_sar
cen  en  0 10f
cup8 up8 0 10f
cup7 up7 0 10f
cup6 up6 0 10f
cup5 up5 0 10f
cup4 up4 0 10f
cup3 up3 0 10f
cup2 up2 0 10f
cup1 up1 0 10f
cup0 up0 0 5f
cdn8 dn8 0 10f
cdn7 dn7 0 10f
cdn6 dn6 0 10f
cdn5 dn5 0 10f
cdn4 dn4 0 10f
cdn3 dn3 0 10f
cdn2 dn2 0 10f
cdn1 dn1 0 10f
cdn0 dn0 0 5f

.control
set num_threads=1
save v(en) v(done) v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1)
+ v(up0) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0)
tran 1n 39.3u 0 20n

* logic levels
let vth  = 0.6
let code = (v(dout9) gt vth)*512 + (v(dout8) gt vth)*256 + (v(dout7) gt vth)*128
+ + (v(dout6) gt vth)*64 + (v(dout5) gt vth)*32 + (v(dout4) gt vth)*16
+ + (v(dout3) gt vth)*8 + (v(dout2) gt vth)*4 + (v(dout1) gt vth)*2
+ + (v(dout0) gt vth)
let upc  = (v(up8) gt vth)*256 + (v(up7) gt vth)*128 + (v(up6) gt vth)*64
+ + (v(up5) gt vth)*32 + (v(up4) gt vth)*16 + (v(up3) gt vth)*8
+ + (v(up2) gt vth)*4 + (v(up1) gt vth)*2 + (v(up0) gt vth)
let dnc  = (v(dn8) gt vth)*256 + (v(dn7) gt vth)*128 + (v(dn6) gt vth)*64
+ + (v(dn5) gt vth)*32 + (v(dn4) gt vth)*16 + (v(dn3) gt vth)*8
+ + (v(dn2) gt vth)*4 + (v(dn1) gt vth)*2 + (v(dn0) gt vth)
let moves = upc + dnc
let enl   = v(en) gt vth
let donel = v(done) gt vth
let nfail = 0

* expected values
* each conversion is probed before CLK rises, after it and before the next
* sampling instant; the first also after the late decision
compose at   values 8.9u 9.1u 9.5u 11.9u 12.1u 18.9u 19.1u 21.9u 22.1u 28.9u
+ 29.1u 31.9u 32.1u 34.85u 38.9u 39.1u
compose at_code  values 448 448 448 448 512 512 512 512 512 512 512 512 512 813
+ 813 813
compose at_upc   values 256 0 0 0 0 0 0 0 0 0 0 0 0 105 105 0
compose at_dnc   values 192 0 0 0 0 0 0 0 0 0 0 0 0 406 406 0
compose at_enl   values 1 0 0 0 1 1 0 0 1 1 0 0 1 1 1 0
compose at_donel values 0 1 1 1 0 0 1 1 0 0 1 1 0 0 0 1

foreach sig code upc dnc enl donel
  let want = at_$sig
  let i = 0
  while i < length(at)
    let t = at[i]
    let x = want[i]
    let got = -1
    meas tran got find $sig at=$&t
    if abs(got - x) < 0.5
      echo PASS $sig at $&t is $&x
    else
      echo FAIL $sig at $&t is $&got, expected $&x
      let nfail = nfail + 1
    end
    let i = i + 1
  end
end

* DONE with CLK
* CLK crosses VDDD/2 at 9.001 us and 19.001 us
let t_d1 = -1
let t_d2 = -1
meas tran t_d1 when v(done)=0.6 rise=1
meas tran t_d2 when v(done)=0.6 rise=2
if t_d1 > 9.001u & t_d1 < 9.02u & t_d2 > 19.001u & t_d2 < 19.02u
  echo PASS DONE rises with CLK at $&t_d1 and $&t_d2
else
  echo FAIL DONE rises at $&t_d1 and $&t_d2
  let nfail = nfail + 1
end

* windows
* the code and the plates stay put through the late decision
let m1 = -1
let m2 = -1
let m3 = -1
meas tran m1 max code from=9.02u to=11.99u
meas tran m2 min code from=9.02u to=11.99u
meas tran m3 max moves from=9.02u to=12.3u
if abs(m1 - 448) < 0.5 & abs(m2 - 448) < 0.5 & abs(m3 - 0) < 0.5
  echo PASS late decision ignored
else
  echo FAIL late decision changed the code ($&m2 to $&m1) or moved a plate
  let nfail = nfail + 1
end

echo checks complete
if nfail > 0
  quit 1
end
quit 0
.endc
.end
