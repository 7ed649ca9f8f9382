.subckt shaper IPZ VINR VREF ITC IFIX SHOUT VDD VSS

xbias ITC IFIX NB NF VDD VSS shaper_bias

* cr stage
xota IPZ VINR V1 IFIX NF VDD VSS shaper_ota
* c2, 28 units of 1 pF
xc2_1 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_2 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_3 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_4 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_5 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_6 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_7 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_8 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_9 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_10 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_11 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_12 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_13 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_14 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_15 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_16 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_17 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_18 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_19 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_20 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_21 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_22 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_23 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_24 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_25 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_26 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_27 V1 IPZ cap_cmim w=25.82u l=25.82u
xc2_28 V1 IPZ cap_cmim w=25.82u l=25.82u
xgmd1 V1 VREF IPZ NB ITC VDD VSS shaper_gmd
xgmd2 V1 VREF IPZ NB ITC VDD VSS shaper_gmd

* baseline holder
xholder SHOUT VREF IPZ IFIX NF VDD VSS shaper_holder

* rc stage
xgmi V1 VREF SHOUT NB ITC VDD VSS shaper_gmi
xgmf VREF SHOUT SHOUT NB ITC VDD VSS shaper_gmf
* c_i, 14 units of 1 pF
xcia SHOUT VSS cap_cmim w=25.82u l=25.82u
xcib SHOUT VSS cap_cmim w=25.82u l=25.82u
xcic SHOUT VSS cap_cmim w=25.82u l=25.82u
xcid SHOUT VSS cap_cmim w=25.82u l=25.82u
xcie SHOUT VSS cap_cmim w=25.82u l=25.82u
xcif SHOUT VSS cap_cmim w=25.82u l=25.82u
xcig SHOUT VSS cap_cmim w=25.82u l=25.82u
xcih SHOUT VSS cap_cmim w=25.82u l=25.82u
xcii SHOUT VSS cap_cmim w=25.82u l=25.82u
xcij SHOUT VSS cap_cmim w=25.82u l=25.82u
xcik SHOUT VSS cap_cmim w=25.82u l=25.82u
xcil SHOUT VSS cap_cmim w=25.82u l=25.82u
xcim SHOUT VSS cap_cmim w=25.82u l=25.82u
xcin SHOUT VSS cap_cmim w=25.82u l=25.82u

* estimated wire load
xcw_v1 V1 VSS cparasitic c=50f
xcw_ipz IPZ VSS cparasitic c=30f
xcw_out SHOUT VSS cparasitic c=50f
.ends shaper

.subckt shaper_bias ITC IFIX NB NF VDD VSS

* code current, mirrored 1:1 to the tail reference
xmpitc ITC ITC VDD VDD sg13_lv_pmos w=8u l=4u
xmpnb NB ITC VDD VDD sg13_lv_pmos w=8u l=4u
xmnb NB NB VSS VSS sg13_lv_nmos w=12u l=8u

* fixed current for the integrator amplifier
xmpfix IFIX IFIX VDD VDD sg13_lv_pmos w=4u l=4u
xmpnf NF IFIX VDD VDD sg13_lv_pmos w=4u l=4u
xmnf NF NF VSS VSS sg13_lv_nmos w=2u l=4u
.ends shaper_bias

.subckt shaper_gmd INP INN OUT NB PB VDD VSS
* c2 / gm_d is 1.5 us near code 13
xcell INP INN OUT NB PB VDD VSS shaper_gm wpair=20u wtail=5.64u wtri=3u ltri=18u wload=16u wib=0.9u rb=120u
.ends shaper_gmd

.subckt shaper_gmi INP INN OUT NB PB VDD VSS
* 4.8 times gm_f, wider loads for the drain headroom of the pair
xcell INP INN OUT NB PB VDD VSS shaper_gm wpair=20u wtail=26.4u wtri=7.02u ltri=9.2u wload=40u wib=0.9u rb=120u
.ends shaper_gmi

.subckt shaper_gmf INP INN OUT NB PB VDD VSS
* degenerated for 200 mV, smaller ib to match the code slope of gm_i
xcell INP INN OUT NB PB VDD VSS shaper_gm wpair=20u wtail=7.6u wtri=2.7u ltri=20u wload=16u wib=0.9u rb=120u
.ends shaper_gmf

.subckt shaper_gm INP INN OUT NB PB VDD VSS wpair=20u wtail=6u wtri=2u ltri=9u wload=16u wib=1.2u rb=169u
* pair, 40 um2 a device for 0.8 mV offset, weak inversion (gm/ID 20 to 24)
xm1 D1 INP S1 VSS sg13_lv_nmos w={wpair} l=2u ng=4
xm2 OUT INN S2 VSS sg13_lv_nmos w={wpair} l=2u ng=4
* triode degeneration, gate held a fixed offset above the midpoint so the chain tracks the common mode
xmt1 S1 G M VSS sg13_lv_nmos w={wtri} l={ltri}
xmt2 S2 G M VSS sg13_lv_nmos w={wtri} l={ltri}
* offset is Ib Rb plus a weak-inversion Vgs, so the triode overdrive grows with the code current
xmd G2 G2 M VSS sg13_lv_nmos w=10u l=1u
xrb G G2 VSS rhigh w=0.5u l={rb}
xmib G PB VDD VDD sg13_lv_pmos w={wib} l=4u
* two tails keep the sources free of dc drop at 1.08 V
xmtail1 S1 NB VSS VSS sg13_lv_nmos w={wtail} l=8u
xmtail2 S2 NB VSS VSS sg13_lv_nmos w={wtail} l=8u
* mirror load, 80 um2 or more a device
xmload1 D1 D1 VDD VDD sg13_lv_pmos w={wload} l=5u
xmload2 OUT D1 VDD VDD sg13_lv_pmos w={wload} l=5u
.ends shaper_gm

.subckt shaper_ota INN INP OUT PF NF VDD VSS

* input pair, nmos because ipz sits at 0.55 to 0.9 V
* 6 uA and 40 um2 a side for 20 nV/rtHz and the 1/f area at the weight of ipz
xma A INN T VSS sg13_lv_nmos w=20u l=2u ng=2
xmb B INP T VSS sg13_lv_nmos w=20u l=2u ng=2
xmtail T NF VSS VSS sg13_lv_nmos w=2u l=4u m=5
xmla A A VDD VDD sg13_lv_pmos w=24u l=4u
xmlb B A VDD VDD sg13_lv_pmos w=24u l=4u

* class-ab output, 4 uA quiescent
* the sink's gate follows b through xcb, and takes its dc level from the diode xmnr through xrg
xmout OUT B VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmsink OUT G VSS VSS sg13_lv_nmos w=2u l=0.5u m=4
xcb B G cap_cmim w=25.82u l=25.82u
xrg G NR VSS rhigh w=0.5u l=520u
xmpr NR PF VDD VDD sg13_lv_pmos w=2u l=4u
xmnr NR NR VSS VSS sg13_lv_nmos w=2u l=0.5u

* miller compensation
xrz B BZ VSS rppd w=0.5u l=200u
xcc BZ OUT cap_cmim w=31.62u l=31.62u
.ends shaper_ota

.subckt shaper_holder SENSE REF OUT PF NF VDD VSS

* bias, about 40 nA
xmpb NH PF VDD VDD sg13_lv_pmos w=0.5u l=40u
xmnb NH NH VSS VSS sg13_lv_nmos w=1.25u l=4u

* miller integrator, a few nA into ch so that the loop time constant is near 0.5 ms
xm1 D1 SENSE TH VSS sg13_lv_nmos w=4u l=8u
xm2 X REF TH VSS sg13_lv_nmos w=4u l=8u
xmt TH NH VSS VSS sg13_lv_nmos w=0.5u l=40u
xml1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=16u
xml2 X D1 VDD VDD sg13_lv_pmos w=1u l=16u
xm3 H X VDD VDD sg13_lv_pmos w=2u l=2u
xm4 H NH VSS VSS sg13_lv_nmos w=1.25u l=4u
xch1 H X cap_cmim w=81.6u l=81.6u
xch2 H X cap_cmim w=81.6u l=81.6u

* h filter: the integrator's own noise reached ipz through xmh in the shaping band (90 e at tt)
xmcf1 VDD H VDD VDD sg13_lv_pmos w=40u l=10u ng=4
xmcf2 VDD H VDD VDD sg13_lv_pmos w=40u l=10u ng=4
xmcf3 VDD H VDD VDD sg13_lv_pmos w=40u l=10u ng=4

* return current into ipz
* degenerated so that its gm moves little between 0.1 and 10 nA of detector leakage
xmh OUT H S VDD sg13_lv_pmos w=16u l=2u
xrs VDD S VSS rhigh w=0.5u l=52u
* fixed sink, so that offsets of either sign are held
xmk OUT NF VSS VSS sg13_lv_nmos w=1u l=32u
.ends shaper_holder
