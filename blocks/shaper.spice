.subckt shaper IPZ VINR VREF ITC IFIX SHOUT VDD VSS

xbias ITC IFIX NB NF VDD VSS shaper_bias

* cr stage
xota IPZ VINR V1 IFIX NF VDD VSS shaper_ota
* c2, 29 units of 1 pF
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
xc2_29 V1 IPZ cap_cmim w=25.82u l=25.82u

* gm_d, two units: c2/gm_d is 1.5 us near code 10 at tt
xgmd1 V1 VREF IPZ NB ITC VDD VSS shaper_gm
xgmd2 V1 VREF IPZ NB ITC VDD VSS shaper_gm

* baseline holder
xholder SHOUT VREF IPZ IFIX NF VDD VSS shaper_holder

* rc stage, gm_i five units and gm_f one
* each unit's output conductance (about 3.5 % of its gm) adds to gm_f at shout, so gm_i carries
* a fifth unit to hold the held gain
xgmi1 V1 VREF SHOUT NB ITC VDD VSS shaper_gm
xgmi2 V1 VREF SHOUT NB ITC VDD VSS shaper_gm
xgmi3 V1 VREF SHOUT NB ITC VDD VSS shaper_gm
xgmi4 V1 VREF SHOUT NB ITC VDD VSS shaper_gm
xgmi5 V1 VREF SHOUT NB ITC VDD VSS shaper_gm
xgmf VREF SHOUT SHOUT NB ITC VDD VSS shaper_gm

* c_i, 28 units of 2 pF of mim in series with 0.86 pF of gate, 16.8 pF in all
* the gate weight of 0.7 moves c_i with the oxide against the mim of c2, and the peak factor
* takes back part of the gain's mim spread
* gate leakage pulls cx below vdd, so its resistor stays at 2 Mohm, which adds 0.25 uS to gm_f
xrx VDD CX VSS rhigh w=0.5u l=735u
xcim1 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim2 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim3 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim4 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim5 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim6 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim7 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim8 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim9 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim10 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim11 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim12 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim13 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim14 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim15 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim16 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim17 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim18 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim19 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim20 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim21 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim22 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim23 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim24 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim25 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim26 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim27 SHOUT CX cap_cmim w=36.5u l=36.5u
xcim28 SHOUT CX cap_cmim w=36.5u l=36.5u
xcig1 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig2 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig3 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig4 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig5 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig6 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig7 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig8 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig9 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig10 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig11 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig12 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig13 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig14 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig15 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig16 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig17 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig18 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig19 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig20 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig21 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig22 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig23 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig24 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig25 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig26 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig27 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
xcig28 VSS CX VSS VSS sg13_lv_nmos w=10u l=7u
.ends shaper

.subckt shaper_bias ITC IFIX NB NF VDD VSS

* code current, mirrored 1:1 to the tail reference
xmpitc ITC ITC VDD VDD sg13_lv_pmos w=8u l=4u
xmpnb NB ITC VDD VDD sg13_lv_pmos w=8u l=4u
xmnb NB NB VSS VSS sg13_lv_nmos w=24u l=16u

* fixed current for the integrator amplifier
xmpfix IFIX IFIX VDD VDD sg13_lv_pmos w=4u l=4u
xmpnf NF IFIX VDD VDD sg13_lv_pmos w=4u l=4u
xmnf NF NF VSS VSS sg13_lv_nmos w=2u l=4u
.ends shaper_bias

.subckt shaper_gm INP INN OUT NB PB VDD VSS
* one unit for gm_d, gm_i and gm_f, so every gm ratio is a count

* pair, 40 um2 a device for 0.8 mV offset
* l of 4 um keeps gm/ID near 20 and drops s1 and s2 by about 55 mV, which gives xm1 and
* gm_i's xm2 their drain room at 1.08 V
xm1 D1 INP S1 VSS sg13_lv_nmos w=10u l=4u ng=2
xm2 OUT INN S2 VSS sg13_lv_nmos w=10u l=4u ng=2

* triode degeneration, gm of the pair near 3.7 times the cell's at tt
* the cell's noise factor follows that ratio, and the pair's lower gm/ID keeps it linear
xmt1 S1 G M VSS sg13_lv_nmos w=4.2u l=20u
xmt2 S2 G M VSS sg13_lv_nmos w=4.2u l=20u
* offset is Ib Rb plus a weak-inversion Vgs, so the triode overdrive grows with the code current
xmd G2 G2 M VSS sg13_lv_nmos w=10u l=1u
xrb G G2 VSS rhigh w=0.5u l=120u
xmib G PB VDD VDD sg13_lv_pmos w=0.9u l=4u

* split tails, because a single one has no room for the degeneration's drop at 1.08 V
* 243 um2 a device for 1/f
xmtail1 S1 NB VSS VSS sg13_lv_nmos w=15.2u l=16u
xmtail2 S2 NB VSS VSS sg13_lv_nmos w=15.2u l=16u

* mirror load, 320 um2 a device for 1/f at the same w/l
* no source resistor, because at ss_hot the drop comes out of xm1's drain room
xmload1 D1 D1 VDD VDD sg13_lv_pmos w=32u l=10u
xmload2 OUT D1 VDD VDD sg13_lv_pmos w=32u l=10u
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
* while POR is high a second tail of about 13 times the first lets the loop acquire the
* baseline before release; 40 times rang and left h far off at release
* the second tail is turned off by lifting its source to VDD, because at ff_hot NH sits 67 mV
* above VSS and a switch to VSS alone leaked 1 to 3 nA into the 3 nA tail
xmtb TH NH TS VSS sg13_lv_nmos w=1.25u l=4u
xmsb TS POR VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmpu TS POR VDD VDD sg13_lv_pmos w=0.15u l=1u
xml1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=16u
xml2 X D1 VDD VDD sg13_lv_pmos w=1u l=16u
xm3 H X VDD VDD sg13_lv_pmos w=2u l=2u
xm4 H NH VSS VSS sg13_lv_nmos w=1.25u l=4u
* two 81.6 um plates drawn as four units of the same area
xch1 H X cap_cmim w=57.7u l=57.7u
xch2 H X cap_cmim w=57.7u l=57.7u
xch3 H X cap_cmim w=57.7u l=57.7u
xch4 H X cap_cmim w=57.7u l=57.7u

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

* power-on timer
* a few nA from the fixed bias charge xcpor, so POR stays high for 290 to 690 us after the
* bias comes up (ff_cold to ss_hot), which covers the csa's own start and the fast acquisition
xmpt T PF VDD VDD sg13_lv_pmos w=0.15u l=40u
xcpor T VSS cap_cmim w=64u l=64u
xmpi POR T VDD VDD sg13_lv_pmos w=0.5u l=2u
xmni POR T VSS VSS sg13_lv_nmos w=0.5u l=2u
.ends shaper_holder
