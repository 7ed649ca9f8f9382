.subckt tcdac TC4 TC3 TC2 TC1 TC0 IBSH ITC IFIX VDD VSS

* reference diode, 16 units of 0.125 uA
xmref IBSH IBSH VSS VSS sg13_lv_nmos w=1u l=8u m=16

* fixed bias, 8 units
xmifix IFIX IBSH VSS VSS sg13_lv_nmos w=1u l=8u m=8

* unit current, ptat over rhigh
* rhigh is the resistor of the units' rb, so ib rb follows absolute temperature at every rhigh
* corner, and the tail current rises as rhigh's resistance falls with temperature
xmg1 NG NG VSS VSS sg13_lv_nmos w=10u l=8u m=6
xmg2 PG NG NR VSS sg13_lv_nmos w=10u l=8u m=48
xrg NR VSS VSS rhigh w=0.5u l=31u
xmpg1 NG PG VDD VDD sg13_lv_pmos w=4u l=8u
xmpg2 PG PG VDD VDD sg13_lv_pmos w=4u l=8u

* start-up from the bench reference
* the reference's sink holds x low while the loop carries no current, so xmst drives ng
* once the loop runs, its own copy pulls x to vdd and turns xmst off
xmpx X PG VDD VDD sg13_lv_pmos w=4u l=8u m=4
xmnx X IBSH VSS VSS sg13_lv_nmos w=1u l=8u
xmst NG X VDD VDD sg13_lv_pmos w=0.5u l=2u
xcx X VDD cap_cmim w=10u l=10u

* cascode level of the nmos switches
* the nmos mirrors run in weak inversion, where a drain that followed vdd moved their current by
* 15 to 25 % between 1.08 and 1.32 V, so their switches are driven to vc and hold each drain near
* its diode's voltage
xmpc VC PG VDD VDD sg13_lv_pmos w=4u l=8u
xmc1 VC VC VC2 VSS sg13_lv_nmos w=10u l=2u
xmc2 VC2 VC2 VSS VSS sg13_lv_nmos w=10u l=2u
* without this capacitor the transient operating point failed after a code change (24 to 14 at tt)
xcvc VC VSS cap_cmim w=20u l=20u

* bit drivers
xdrv4 TC4 S4 S4N VC VDD VSS tcdac_buffer
xdrv3 TC3 S3 S3N VDD VDD VSS tcdac_buffer
xdrv2 TC2 S2 S2N VC VDD VSS tcdac_buffer
xdrv1 TC1 S1 S1N VC VDD VSS tcdac_buffer
xdrv0 TC0 S0 S0N VC VDD VSS tcdac_buffer

* low bits, 25 fixed units plus 0 to 7, each a copy of one finger of xmg1
* every fixed part sits behind a switch held on, so that its drain sits where the switched units' do
xml_fix DL NG VSS VSS sg13_lv_nmos w=10u l=8u m=25
xsl_fix PA VC DL VSS sg13_lv_nmos w=2u l=0.5u m=25
xml2 D2 NG VSS VSS sg13_lv_nmos w=10u l=8u m=4
xsl2 PA S2 D2 VSS sg13_lv_nmos w=2u l=0.5u m=4
xml1 D1 NG VSS VSS sg13_lv_nmos w=10u l=8u m=2
xsl1 PA S1 D1 VSS sg13_lv_nmos w=2u l=0.5u m=2
xml0 D0 NG VSS VSS sg13_lv_nmos w=10u l=8u m=1
xsl0 PA S0 D0 VSS sg13_lv_nmos w=2u l=0.5u m=1

* tc3 multiplies by 13/10 and tc4 by 23/14, so the code current is nearly geometric
* at tt every step is 1.7 to 3.8 %, and code 31 carries 2.6 times the current of code 0
xmpa PA PA VDD VDD sg13_lv_pmos w=2u l=8u m=10
xma_fix DA PA VDD VDD sg13_lv_pmos w=2u l=8u m=10
xsa_fix NB VSS DA VDD sg13_lv_pmos w=4u l=0.5u m=10
xma3 D3 PA VDD VDD sg13_lv_pmos w=2u l=8u m=3
xsa3 NB S3N D3 VDD sg13_lv_pmos w=4u l=0.5u m=3

xmnb NB NB VSS VSS sg13_lv_nmos w=1u l=8u m=14
xmb_fix DB NB VSS VSS sg13_lv_nmos w=1u l=8u m=14
xsb_fix ITC VC DB VSS sg13_lv_nmos w=2u l=0.5u m=14
xmb4 D4 NB VSS VSS sg13_lv_nmos w=1u l=8u m=9
xsb4 ITC S4 D4 VSS sg13_lv_nmos w=2u l=0.5u m=9
.ends tcdac

.subckt tcdac_buffer A Y YN HIGH VDD VSS
xmp1 YN A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmn1 YN A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp2 Y YN HIGH HIGH sg13_lv_pmos w=0.3u l=0.13u
xmn2 Y YN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tcdac_buffer
