.subckt tcdac TC4 TC3 TC2 TC1 TC0 IBSH ITC IFIX VDD VSS

* reference diode, 16 units of 0.125 uA
xmref IBSH IBSH VSS VSS sg13_lv_nmos w=1u l=8u m=16

* bit drivers
xdrv4 TC4 S4 VDD VSS tcdac_buffer
xdrv3 TC3 S3 VDD VSS tcdac_buffer
xdrv2 TC2 S2 VDD VSS tcdac_buffer
xdrv1 TC1 S1 VDD VSS tcdac_buffer
xdrv0 TC0 S0 VDD VSS tcdac_buffer

* fixed part, 5 units
* output units are 1.8 times the reference's, 0.225 uA, which puts the trim of the unit
* transconductor at code 10 at tt, 17 at ss_hot, 5 at ff_cold and 4 at ss_cold
xmfix D5 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=5
xsfix ITC VDD D5 VSS sg13_lv_nmos w=2u l=0.5u m=5

* binary part
xm4 D4 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=16
xs4 ITC S4 D4 VSS sg13_lv_nmos w=2u l=0.5u m=16
xm3 D3 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=8
xs3 ITC S3 D3 VSS sg13_lv_nmos w=2u l=0.5u m=8
xm2 D2 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=4
xs2 ITC S2 D2 VSS sg13_lv_nmos w=2u l=0.5u m=4
xm1 D1 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=2
xs1 ITC S1 D1 VSS sg13_lv_nmos w=2u l=0.5u m=2
xm0 D0 IBSH VSS VSS sg13_lv_nmos w=1.8u l=8u m=1
xs0 ITC S0 D0 VSS sg13_lv_nmos w=2u l=0.5u m=1

* fixed bias, 8 units
xmifix IFIX IBSH VSS VSS sg13_lv_nmos w=1u l=8u m=8

* estimated wire load
xcw_itc ITC VSS cparasitic c=20f
xcw_ref IBSH VSS cparasitic c=10f
.ends tcdac

.subckt tcdac_buffer A Y VDD VSS
xmp1 AN A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmn1 AN A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp2 Y AN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmn2 Y AN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tcdac_buffer
