* ----------------------------------------------------------------------------
* trim.tpl  comparator and its load, inputs at VCM, one run of decisions
* ----------------------------------------------------------------------------
* Deck body for the production trim. The bench script fills $PDK_ROOT and
* the noise before the trim fills the @ fields.
* The 0.5 ns step ceiling matters: with a step of nanoseconds the
* integrator holds the latch at its balance point for good, a hang that no
* real device noise would allow. Gear damps the stiff MIM series nodes.
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and common mode
vdda   vdda  0     pwl(0 0 100n {vdd})
vddd   vddd  0     pwl(0 0 100n {vddd})
vcm    vcm_s 0     {vcm}
rcm    vcm_s vcm   1k

* inputs through 1 kOhm a side from the VCM source, as from a front end
* The noise is a seeded draw of the comparator's .noise estimate, held
* 50 ns a value so each decision sees about one draw.
voff   inp_o vcm_s {@VIN_UV@*1e-6}
vnoise inp_s inp_o $NOISE_PWL
rinp   inp_s inp   1k
rinn   vcm_s inn   1k

* array capacitance on both inputs, bottom plates at VCM
* One 32.8 um square MIM a side (1.62 pF) stands for the 256 units, which
* keeps the kickback right without 512 stiff unit nodes.
xcap   inp vcm cap_cmim w=32.8u l=32.8u
xcan   inn vcm cap_cmim w=32.8u l=32.8u

* wire load of the VCM rail, as in the converter
* Without it the rail floats between the two MIMs and the 1 kOhm source,
* and the transient stopped on a too-small timestep at that node.
cwvcm  vcm   0     100f

* trim pins
vt5    trim5 0     {@T5@*vdd}
vt4    trim4 0     {@T4@*vdd}
vt3    trim3 0     {@T3@*vdd}
vt2    trim2 0     {@T2@*vdd}
vt1    trim1 0     {@T1@*vdd}
vt0    trim0 0     {@T0@*vdd}

* enable from a kit buffer, free-running loop
ven    en_s  0     pwl(0 0 160n 0 162n {vddd})
ren    en_s  en_a  100
xenbuf en    en_a  vddd  0 sg13g2_buf_1
xcmp   inp inn clkc outp outn dec trim5 trim4 trim3 trim2 trim1 trim0 vdda 0
+      cassar_comparator
xrdy   outp outn en clkc ready vdda 0 cassar_readydet

* SAR input loads
xldr   readyl ready vddd 0 sg13g2_buf_1
xldd   decl   dec   vddd 0 sg13g2_buf_1

.control
set num_threads=1
save ready dec vdda
let count = @COUNT@
let tstop = 400n + count*250n
tran 0.5n $&tstop
let half = vecmax(v(vdda))/2
let i = 1
while i <= count
  let tf = -1
  meas tran tf when v(ready)=$&half fall=$&i
  let d = -1
  if tf gt 0
    let tread = tf - 1n
    meas tran vd find v(dec) at=$&tread
    let d = vd gt half
  end
  echo "dec_$&i = $&d"
  let i = i + 1
end
.endc
