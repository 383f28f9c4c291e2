cassar SAR control, reset and first conversion
* ----------------------------------------------------------------------------
* reset.sp  SAR control reset and first conversion through d_cosim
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
* RST_N is high for 100 ns once the supply settles, then low until 1 us, so
* the logic sees a real falling edge
vrst rst_s 0 pwl(0 0 100n 0 102n {vddd} 200n {vddd} 202n 0 1u 0 1002n {vddd})
rrst rst_s rst_n 1k
vclk clk_s 0 pwl(0 0 100n 0 102n {vddd} 2u {vddd} 2002n 0 9u 0 9002n {vddd}
+ 12u {vddd} 12002n 0)
rclk clk_s clk 100

* comparator emulation
* eleven cycles of 300 ns, READY high for 30 ns; DEC moves 10 ns after READY
* rises, so a capture on the rising edge reads the previous decision
* decisions D1 ... D10 = 1 0 1 1 0 0 1 0 1 0 (code 714), then 1 on the extra cycle
vready ready_s 0 pwl(0 0 2300n 0 2302n {vddd} 2330n {vddd} 2332n 0 2600n 0
+ 2602n {vddd} 2630n {vddd} 2632n 0 2900n 0 2902n {vddd} 2930n {vddd} 2932n 0
+ 3200n 0 3202n {vddd} 3230n {vddd} 3232n 0 3500n 0 3502n {vddd} 3530n {vddd}
+ 3532n 0 3800n 0 3802n {vddd} 3830n {vddd} 3832n 0 4100n 0 4102n {vddd}
+ 4130n {vddd} 4132n 0 4400n 0 4402n {vddd} 4430n {vddd} 4432n 0 4700n 0
+ 4702n {vddd} 4730n {vddd} 4732n 0 5000n 0 5002n {vddd} 5030n {vddd} 5032n 0
+ 5300n 0 5302n {vddd} 5330n {vddd} 5332n 0)
rready ready_s ready 1k
vdec dec_s 0 pwl(0 0 2310n 0 2312n {vddd} 2610n {vddd} 2612n 0 2910n 0
+ 2912n {vddd} 3510n {vddd} 3512n 0 4110n 0 4112n {vddd} 4410n {vddd} 4412n 0
+ 4710n 0 4712n {vddd} 5010n {vddd} 5012n 0 5310n 0 5312n {vddd})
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
+ v(upn8) v(upn7) v(upn6) v(upn5) v(upn4) v(upn3) v(upn2) v(upn1) v(upn0)
+ v(dnn8) v(dnn7) v(dnn6) v(dnn5) v(dnn4) v(dnn3) v(dnn2) v(dnn1) v(dnn0)
+ v(mid8) v(mid7) v(mid6) v(mid5) v(mid4) v(mid3) v(mid2) v(mid1) v(mid0)
tran 1n 12.6u 0 5n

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

* switch gates: UPN and DNN are the complements of UP and DN, and MID, the
* VCM gate, is high on every plate that has not moved, so each sum is 511
let upnc = (v(upn8) gt vth)*256 + (v(upn7) gt vth)*128 + (v(upn6) gt vth)*64
+ + (v(upn5) gt vth)*32 + (v(upn4) gt vth)*16 + (v(upn3) gt vth)*8
+ + (v(upn2) gt vth)*4 + (v(upn1) gt vth)*2 + (v(upn0) gt vth)
let dnnc = (v(dnn8) gt vth)*256 + (v(dnn7) gt vth)*128 + (v(dnn6) gt vth)*64
+ + (v(dnn5) gt vth)*32 + (v(dnn4) gt vth)*16 + (v(dnn3) gt vth)*8
+ + (v(dnn2) gt vth)*4 + (v(dnn1) gt vth)*2 + (v(dnn0) gt vth)
let midc = (v(mid8) gt vth)*256 + (v(mid7) gt vth)*128 + (v(mid6) gt vth)*64
+ + (v(mid5) gt vth)*32 + (v(mid4) gt vth)*16 + (v(mid3) gt vth)*8
+ + (v(mid2) gt vth)*4 + (v(mid1) gt vth)*2 + (v(mid0) gt vth)
let upsum  = upnc + upc
let dnsum  = dnnc + dnc
let midsum = midc + moves
let enl   = v(en) gt vth
let donel = v(done) gt vth
let nfail = 0

* expected values
* after reset (CLK high), after the sampling instant, after each decision,
* after the extra cycle, in the track phase and after the next sampling instant
compose at   values 1.5u 1.95u 2.1u 2.45u 2.75u 3.05u 3.35u 3.65u 3.95u 4.25u
+ 4.55u 4.85u 5.15u 5.45u 8.95u 9.1u 11.95u 12.3u
compose at_code  values 512 512 512 768 640 704 736 720 712 716 714 715 714 714
+ 714 714 714 512
compose at_upc   values 0 0 0 0 128 128 128 144 152 152 154 154 154 154 154 0 0 0
compose at_dnc   values 0 0 0 256 256 320 352 352 352 356 356 357 357 357 357 0 0 0
compose at_enl   values 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1
compose at_donel values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0
let at_upsum  = at*0 + 511
let at_dnsum  = at*0 + 511
let at_midsum = at*0 + 511

foreach sig code upc dnc enl donel upsum dnsum midsum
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

* DONE after DOUT
* the 10th READY fall (5.032 us) gives the code and the 11th (5.332 us) DONE
let t_code = -1
let t_done = -1
meas tran t_code when v(dout0)=0.6 fall=1
meas tran t_done when v(done)=0.6 rise=1
let gap = t_done - t_code
if t_code > 5.032u & t_code < 5.06u & t_done > 5.332u & t_done < 5.36u & gap >= 10n
  echo PASS DONE rises $&gap s after the code
else
  echo FAIL DONE rise $&t_done, code $&t_code
  let nfail = nfail + 1
end

* windows
* no move at the sampling instant, EN steady through the conversion, code
* steady from 10 ns before DONE rises until DONE falls
let w_lo = t_done - 10n
let m1 = -1
let m2 = -1
let m3 = -1
let m4 = -1
let m5 = -1
let m6 = -1
let m7 = -1
meas tran m1 max moves from=1.9u to=2.3u
meas tran m2 min enl from=2.02u to=5.3u
meas tran m3 max enl from=9.02u to=11.99u
meas tran m4 max moves from=9.02u to=12.5u
meas tran m5 max code from=$&w_lo to=11.99u
meas tran m6 min code from=$&w_lo to=11.99u
meas tran m7 min donel from=5.35u to=11.99u
if abs(m1 - 0) < 0.5
  echo PASS no move around the sampling instant
else
  echo FAIL moves around the sampling instant
  let nfail = nfail + 1
end
if abs(m2 - 1) < 0.5
  echo PASS EN steady through the conversion
else
  echo FAIL EN low during the conversion
  let nfail = nfail + 1
end
if abs(m3 - 0) < 0.5 & abs(m4 - 0) < 0.5
  echo PASS EN and moves low in the track phase
else
  echo FAIL EN or moves high in the track phase
  let nfail = nfail + 1
end
if abs(m5 - 714) < 0.5 & abs(m6 - 714) < 0.5 & abs(m7 - 1) < 0.5
  echo PASS code 714 held with DONE high
else
  echo FAIL code $&m6 to $&m5 or DONE low while held
  let nfail = nfail + 1
end

echo checks complete
if nfail > 0
  quit 1
end
quit 0
.endc
.end
