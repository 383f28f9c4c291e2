* ----------------------------------------------------------------------------
* cassar.spice  top level of the 10-bit SAR ADC macro
* ----------------------------------------------------------------------------
.include sar.spice

.subckt cassar VINP VINN VRT VCM VRB CLK RST_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ VDDA VSSA VDDD VSSD

* front end
xsmp  VINP VINN topp topn CLK VDDA VSSA cassar_sampler
xarp  topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 VSSA cassar_cdac
xarn  topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 VCM VSSA cassar_cdac

* comparator and loop timing
xcmp  topp topn clkc outp outn dec TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA
+     cassar_comparator
xrdy  outp outn en clkc ready VDDA VSSA cassar_readydet

* P side drivers
xdp8  up8 dn8 bp8 VRT VCM VRB VDDA VSSA cassar_driver
xdp7  up7 dn7 bp7 VRT VCM VRB VDDA VSSA cassar_driver
xdp6  up6 dn6 bp6 VRT VCM VRB VDDA VSSA cassar_driver
xdp5  up5 dn5 bp5 VRT VCM VRB VDDA VSSA cassar_driver
xdp4  up4 dn4 bp4 VRT VCM VRB VDDA VSSA cassar_driver
xdp3  up3 dn3 bp3 VRT VCM VRB VDDA VSSA cassar_driver
xdp2  up2 dn2 bp2 VRT VCM VRB VDDA VSSA cassar_driver
xdp1  up1 dn1 bp1 VRT VCM VRB VDDA VSSA cassar_driver
xdp0  up0 dn0 bp0 VRT VCM VRB VDDA VSSA cassar_driver

* N side drivers
* the N side moves the other way, so UP and DN are crossed; its C0 sits at VCM
xdn8  dn8 up8 bn8 VRT VCM VRB VDDA VSSA cassar_driver
xdn7  dn7 up7 bn7 VRT VCM VRB VDDA VSSA cassar_driver
xdn6  dn6 up6 bn6 VRT VCM VRB VDDA VSSA cassar_driver
xdn5  dn5 up5 bn5 VRT VCM VRB VDDA VSSA cassar_driver
xdn4  dn4 up4 bn4 VRT VCM VRB VDDA VSSA cassar_driver
xdn3  dn3 up3 bn3 VRT VCM VRB VDDA VSSA cassar_driver
xdn2  dn2 up2 bn2 VRT VCM VRB VDDA VSSA cassar_driver
xdn1  dn1 up1 bn1 VRT VCM VRB VDDA VSSA cassar_driver

* SAR control
xsar  CLK RST_N ready dec en
+     up8 up7 up6 up5 up4 up3 up2 up1 up0
+     dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+     DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+     VDDD VSSD cassar_sar

* wire loads
* top plates: routing to the comparator beyond the array's own 40 fF
cwtopp topp  VSSA 20f
cwtopn topn  VSSA 20f
cwclkc clkc  VSSA 5f
cwrdy  ready VSSA 5f
cwdec  dec   VSSA 5f
cwen   en    VSSA 5f

* reference rails along the 17 drivers
cwvrt  VRT   VSSA 100f
cwvcm  VCM   VSSA 100f
cwvrb  VRB   VSSA 100f
.ends cassar
