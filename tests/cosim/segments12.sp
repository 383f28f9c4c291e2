cassar 12-bit SAR control, segment decoder on every path of D1 to D3
* ----------------------------------------------------------------------------
* segments12.sp  segment ranks of the 12-bit SAR control through d_cosim
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear reltol=1e-4
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/sar12.spice
.param vddd=1.2
.temp 27

* supplies
vddd vddd 0 pwl(0 0 100n {vddd})
vssd vssd 0 0

* reset, then CLK high from 1 us for 3 us in every 10 us
* sampling instants at 4, 14, ... 74 us
vrst rst_s 0 pwl(0 0 100n 0 102n {vddd} 200n {vddd} 202n 0 600n 0 602n {vddd})
rrst rst_s rst_n 1k
vclk clk_s 0 pulse(0 {vddd} 1u 2n 2n 2.998u 10u)
rclk clk_s clk 100

* comparator emulation
* A READY pulse every 250 ns from 4.1 us, so decision k of conversion c
* ends at 4.132 + 10c + 0.25(k-1) us. Conversion c takes D1 to D3 from the
* bits of c, most significant first, and 0 for D4 to D12. DEC changes
* 100 ns before the READY pulse that takes it. READY pulses outside a
* conversion's decisions must change nothing.
vready ready_s 0 pulse(0 {vddd} 4.1u 2n 2n 28n 250n)
rready ready_s ready 1k
vdec dec_s 0 pwl(0 0 14500n 0 14502n {vddd} 14750n {vddd} 14752n 0
+ 24250n 0 24252n {vddd} 24500n {vddd} 24502n 0 34250n 0 34252n {vddd}
+ 34750n {vddd} 34752n 0 44000n 0 44002n {vddd} 44250n {vddd} 44252n 0
+ 54000n 0 54002n {vddd} 54250n {vddd} 54252n 0 54500n 0 54502n {vddd}
+ 54750n {vddd} 54752n 0 64000n 0 64002n {vddd} 64500n {vddd} 64502n 0
+ 74000n 0 74002n {vddd} 74750n {vddd} 74752n 0)
rdec dec_s dec 1k

* SAR control with driver-sized loads on the segments
xsar clk rst_n ready dec en
+ up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ upn14 upn13 upn12 upn11 upn10 upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ dnn14 dnn13 dnn12 dnn11 dnn10 dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ vddd vssd cassar12_sar
cup14 up14 0 10f
cup13 up13 0 10f
cup12 up12 0 10f
cup11 up11 0 10f
cup10 up10 0 10f
cup9  up9  0 10f
cup8  up8  0 10f
cdn14 dn14 0 10f
cdn13 dn13 0 10f
cdn12 dn12 0 10f
cdn11 dn11 0 10f
cdn10 dn10 0 10f
cdn9  dn9  0 10f
cdn8  dn8  0 10f

.control
set num_threads=1
save v(done) v(up14) v(up13) v(up12) v(up11) v(up10) v(up9) v(up8)
+ v(dn14) v(dn13) v(dn12) v(dn11) v(dn10) v(dn9) v(dn8)
+ v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 80.9u 0 20n

* logic levels
* upseg and dnseg hold bit r-1 for the segment of rank r
let vth    = 0.6
let upseg  = (v(up8) gt vth) + (v(up9) gt vth)*2 + (v(up10) gt vth)*4
+ + (v(up11) gt vth)*8 + (v(up12) gt vth)*16 + (v(up13) gt vth)*32
+ + (v(up14) gt vth)*64
let dnseg  = (v(dn8) gt vth) + (v(dn9) gt vth)*2 + (v(dn10) gt vth)*4
+ + (v(dn11) gt vth)*8 + (v(dn12) gt vth)*16 + (v(dn13) gt vth)*32
+ + (v(dn14) gt vth)*64
let code   = (v(dout11) gt vth)*2048 + (v(dout10) gt vth)*1024
+ + (v(dout9) gt vth)*512 + (v(dout8) gt vth)*256 + (v(dout7) gt vth)*128
+ + (v(dout6) gt vth)*64 + (v(dout5) gt vth)*32 + (v(dout4) gt vth)*16
+ + (v(dout3) gt vth)*8 + (v(dout2) gt vth)*4 + (v(dout1) gt vth)*2
+ + (v(dout0) gt vth)
let nfail = 0

* expected segments after D1, D2 and D3 of each conversion
* A raise takes the lowest ranks still at VCM and a fall the highest, so
* after D3 the raised segments are ranks 1 to k and the lowered the rest.
compose at values 4.25u 4.5u 4.75u 14.25u 14.5u 14.75u 24.25u 24.5u 24.75u
+ 34.25u 34.5u 34.75u 44.25u 44.5u 44.75u 54.25u 54.5u 54.75u 64.25u 64.5u
+ 64.75u 74.25u 74.5u 74.75u
compose at_upseg values 15 63 127 15 63 63 15 15 31 15 15 15 0 3 7 0 3 3 0 0
+ 1 0 0 0
compose at_dnseg values 0 0 0 0 0 64 0 96 96 0 96 112 120 120 120 120 120 124
+ 120 126 126 120 126 127

foreach sig upseg dnseg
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

* codes just before CLK rises
compose at_end values 10.9u 20.9u 30.9u 40.9u 50.9u 60.9u 70.9u 80.9u
compose at_code values 0 512 1024 1536 2048 2560 3072 3584
let i = 0
while i < length(at_end)
  let t = at_end[i]
  let x = at_code[i]
  let got = -1
  meas tran got find code at=$&t
  if abs(got - x) < 0.5
    echo PASS code at $&t is $&x
  else
    echo FAIL code at $&t is $&got, expected $&x
    let nfail = nfail + 1
  end
  let i = i + 1
end

echo checks complete
if nfail > 0
  quit 1
end
quit 0
.endc
.end
