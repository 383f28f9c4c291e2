* ----------------------------------------------------------------------------
* cassar12.spice  top level of the 12-bit SAR ADC macro
* ----------------------------------------------------------------------------
.include sar12.spice

.subckt cassar12 VINP VINN VRT VCM VRB CLK RST_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ VDDA VSSA VDDD VSSD

* front end
* Bottom plate j follows the SAR control's group j: 8 to 14 are the
* segments of rank 1 to 7, 2 to 7 the groups C1 to C6, 1 is C0a, 0 is C0.
xsmp  VINP VINN topp topn CLK VDDA VSSA cassar12_sampler
xarp  topp bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 VSSA
+     cassar12_cdac
xarn  topn bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn7 bn6 bn5 bn4 bn3 bn2 bn1 VCM VSSA
+     cassar12_cdac

* comparator and loop timing
xcmp  topp topn clkc outp outn dec TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA
+     cassar12_comparator
xrdy  outp outn en clkc ready VDDA VSSA cassar_readydet

* P side drivers
xdp14 upn14 dn14 mid14 bp14 VRT VCM VRB VDDA VSSA cassar_driver
xdp13 upn13 dn13 mid13 bp13 VRT VCM VRB VDDA VSSA cassar_driver
xdp12 upn12 dn12 mid12 bp12 VRT VCM VRB VDDA VSSA cassar_driver
xdp11 upn11 dn11 mid11 bp11 VRT VCM VRB VDDA VSSA cassar_driver
xdp10 upn10 dn10 mid10 bp10 VRT VCM VRB VDDA VSSA cassar_driver
xdp9  upn9  dn9  mid9  bp9  VRT VCM VRB VDDA VSSA cassar_driver
xdp8  upn8  dn8  mid8  bp8  VRT VCM VRB VDDA VSSA cassar_driver
xdp7  upn7  dn7  mid7  bp7  VRT VCM VRB VDDA VSSA cassar_driver
xdp6  upn6  dn6  mid6  bp6  VRT VCM VRB VDDA VSSA cassar_driver
xdp5  upn5  dn5  mid5  bp5  VRT VCM VRB VDDA VSSA cassar_driver
xdp4  upn4  dn4  mid4  bp4  VRT VCM VRB VDDA VSSA cassar_driver
xdp3  upn3  dn3  mid3  bp3  VRT VCM VRB VDDA VSSA cassar_driver
xdp2  upn2  dn2  mid2  bp2  VRT VCM VRB VDDA VSSA cassar_driver
xdp1  upn1  dn1  mid1  bp1  VRT VCM VRB VDDA VSSA cassar_driver
xdp0  upn0  dn0  mid0  bp0  VRT VCM VRB VDDA VSSA cassar_driver

* N side drivers
* the N side moves the other way, so it takes DNN and UP where the P side
* takes UPN and DN; its C0 sits at VCM
xdn14 dnn14 up14 mid14 bn14 VRT VCM VRB VDDA VSSA cassar_driver
xdn13 dnn13 up13 mid13 bn13 VRT VCM VRB VDDA VSSA cassar_driver
xdn12 dnn12 up12 mid12 bn12 VRT VCM VRB VDDA VSSA cassar_driver
xdn11 dnn11 up11 mid11 bn11 VRT VCM VRB VDDA VSSA cassar_driver
xdn10 dnn10 up10 mid10 bn10 VRT VCM VRB VDDA VSSA cassar_driver
xdn9  dnn9  up9  mid9  bn9  VRT VCM VRB VDDA VSSA cassar_driver
xdn8  dnn8  up8  mid8  bn8  VRT VCM VRB VDDA VSSA cassar_driver
xdn7  dnn7  up7  mid7  bn7  VRT VCM VRB VDDA VSSA cassar_driver
xdn6  dnn6  up6  mid6  bn6  VRT VCM VRB VDDA VSSA cassar_driver
xdn5  dnn5  up5  mid5  bn5  VRT VCM VRB VDDA VSSA cassar_driver
xdn4  dnn4  up4  mid4  bn4  VRT VCM VRB VDDA VSSA cassar_driver
xdn3  dnn3  up3  mid3  bn3  VRT VCM VRB VDDA VSSA cassar_driver
xdn2  dnn2  up2  mid2  bn2  VRT VCM VRB VDDA VSSA cassar_driver
xdn1  dnn1  up1  mid1  bn1  VRT VCM VRB VDDA VSSA cassar_driver

* SAR control
xsar  CLK RST_N ready dec en
+     up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+     dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+     upn14 upn13 upn12 upn11 upn10 upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+     dnn14 dnn13 dnn12 dnn11 dnn10 dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+     mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+     DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+     VDDD VSSD cassar12_sar

* wire loads
* top plates: routing to the comparator beyond the array's own 160 fF, as
* in the 10-bit macro
cwtopp topp  VSSA 20f
cwtopn topn  VSSA 20f
cwclkc clkc  VSSA 5f
cwrdy  ready VSSA 5f
cwdec  dec   VSSA 5f
cwen   en    VSSA 5f

* reference rails along the 29 drivers, 100 fF for the 10-bit macro's 17
cwvrt  VRT   VSSA 170f
cwvcm  VCM   VSSA 170f
cwvrb  VRB   VSSA 170f
.ends cassar12
