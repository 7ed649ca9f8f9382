.subckt csa IN OUT IPZ VINR IBCSA VDD VSS

* input device, 20 fingers of 10 um between dummies
* 200 um2 of gate, about 135 uA, gm/ID near 20 (tt)
* at 0.42 um or 0.8 um the enc did not improve: the gate capacitance grows faster than 1/f falls
* fingers stay at 10 um because the kit model does not scale a single finger wider than that
xmid1 fold VDD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi1 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi2 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi3 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi4 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi5 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi6 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi7 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi8 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi9 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi10 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi11 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi12 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi13 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi14 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi15 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi16 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi17 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi18 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi19 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmi20 fold IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
xmid2 fold VDD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2

* bias reference and filtered sink gate
* every sink is a unit of 1 um by 2 um over 40 kohm of rppd (5 uA), or a fraction of one
* degeneration divides the gate's noise by about 3 at the sinks, and the 6 Mohm and 20 pF
* low-pass keeps the reference's noise out of them
* the filter is mim because a mos gate of that size leaks about 100 nA through the resistor
xmb0 IBCSA IBCSA sb0 VSS sg13_lv_nmos w=1u l=2u
xrb0 sb0 VSS VSS rppd w=0.5u l=78u
* 1 pF on the reference, so a transient operating point does not stall on its first edge
xcib IBCSA VSS cap_cmim w=25.8u l=25.8u
xrf IBCSA nbf VSS rhigh w=0.5u l=2028u
xcf1a nbf VSS cap_cmim w=57.5u l=57.5u
xcf1b nbf VSS cap_cmim w=57.5u l=57.5u
xcf1c nbf VSS cap_cmim w=57.5u l=57.5u
xcf1d nbf VSS cap_cmim w=57.5u l=57.5u

* folding sink and branch into the mirror, 150 uA less 10 uA
xms1 fold nbf s1 VSS sg13_lv_nmos w=1u l=2u m=30
xrs1 s1 VSS VSS rppd w=0.5u l=78u m=30
xmnc1 d1 vnc fold VSS sg13_lv_nmos w=10u l=1u
xmpc1 d1 vpc a1 VDD sg13_lv_pmos w=10u l=0.5u
xmp1 a1 d1 sp1 VDD sg13_lv_pmos w=40u l=1u ng=4
xrp1 VDD sp1 VDD rppd w=1u l=38u

* output branch of the first stage
xms2 fold2 nbf s2 VSS sg13_lv_nmos w=1u l=2u m=2
xrs2 s2 VSS VSS rppd w=0.5u l=78u m=2
xmnc2 x vnc fold2 VSS sg13_lv_nmos w=20u l=2u
xmpc2 x vpc a2 VDD sg13_lv_pmos w=10u l=0.5u
xmp2 a2 d1 sp2 VDD sg13_lv_pmos w=40u l=1u ng=4
xrp2 VDD sp2 VDD rppd w=1u l=38u

* class-ab output stage
* the sink's gate follows x through xcab and rests on the diode xmnb through xrab (4 us),
* so its quiescent current of about 25 uA is a mirror, and both devices drive Cz and the
* 70 uA that the copies carry for a few hundred ns after a large positive charge
xmo OUT x VDD VDD sg13_lv_pmos w=96u l=0.5u ng=12
xmon OUT xn VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2
xcab x xn cap_cmim w=36.5u l=36.5u
xrab nbo xn VSS rhigh w=0.5u l=676u
xmnb nbo nbo VSS VSS sg13_lv_nmos w=1u l=0.5u
xmpnb nbo pb VDD VDD sg13_lv_pmos w=0.85u l=2u
* xrz is 20 um, not 15, because the drawn block's wiring on x, xn and OUT raised the
* overshoot at tt from 3.7 % to 5.3 %
xrz x z VSS rppd w=1u l=20u
xcc z OUT cap_cmim w=40.8u l=40.8u

* feedback and reset
* mf in weak inversion at 1 nA, 60 um2 of gate for 0.5 mV of threshold mismatch to its copies
xcf IN OUT cap_cmim w=11.5u l=11.5u
xmf IN vg OUT VSS sg13_lv_nmos w=6u l=10u
* dc path for the operating point
* mf alone holds IN and its current collapses exponentially away from the solution, so gmin
* stepping failed at every corner; xmdc conducts only with OUT a threshold above IN, beyond the
* signal's swing, and leaks 0.5 pA at ff_hot
xmdc IN IN OUT VDD sg13_lv_pmos w=0.15u l=20u

* pole-zero copies
* every copy is xmf with its drain on IPZ, and every cz unit is xcf with its top plate on IPZ
xmz1 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz2 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz3 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz4 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz5 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz6 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz7 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz8 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz9 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz10 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz11 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz12 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz13 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz14 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz15 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz16 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz17 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz18 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz19 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz20 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz21 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz22 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz23 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz24 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz25 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz26 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz27 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz28 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz29 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz30 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz31 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz32 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz33 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz34 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz35 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz36 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz37 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz38 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz39 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz40 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz41 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz42 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz43 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz44 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz45 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz46 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz47 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz48 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz49 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz50 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz51 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz52 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz53 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz54 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz55 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz56 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz57 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz58 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz59 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz60 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz61 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz62 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz63 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz64 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz65 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz66 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz67 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz68 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz69 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz70 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz71 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz72 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz73 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz74 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz75 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz76 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz77 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz78 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz79 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xmz80 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
xcz1 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz2 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz3 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz4 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz5 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz6 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz7 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz8 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz9 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz10 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz11 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz12 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz13 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz14 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz15 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz16 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz17 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz18 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz19 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz20 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz21 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz22 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz23 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz24 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz25 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz26 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz27 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz28 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz29 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz30 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz31 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz32 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz33 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz34 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz35 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz36 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz37 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz38 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz39 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz40 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz41 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz42 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz43 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz44 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz45 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz46 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz47 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz48 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz49 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz50 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz51 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz52 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz53 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz54 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz55 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz56 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz57 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz58 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz59 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz60 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz61 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz62 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz63 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz64 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz65 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz66 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz67 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz68 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz69 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz70 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz71 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz72 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz73 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz74 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz75 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz76 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz77 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz78 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz79 IPZ OUT cap_cmim w=11.5u l=11.5u
xcz80 IPZ OUT cap_cmim w=11.5u l=11.5u

* ipz reference
* a narrow input finger regulated through its own cascode, so that VR sits at IN's level,
* then a 60 us low-pass: the copies see the reset device's drain voltage and VINR stays quiet
* the replica's cascode takes the unfiltered gate, so VR cannot latch high at power-up
xmr rf VR VDD VDD sg13_lv_pmos w=6.03u l=0.5u
xmsf rf nbf sf VSS sg13_lv_nmos w=0.5u l=2u
xrsf sf VSS VSS rppd w=0.5u l=156u
xmrc VR vncd rf VSS sg13_lv_nmos w=0.25u l=1u
xmpv VR pb VDD VDD sg13_lv_pmos w=0.25u l=2u
xcvr1 VR VSS cap_cmim w=25.8u l=25.8u
xrvr VR VINR VSS rhigh w=0.5u l=2028u
xcvr2a VINR VSS cap_cmim w=40.8u l=40.8u
xcvr2b VINR VSS cap_cmim w=40.8u l=40.8u
xcvr2c VINR VSS cap_cmim w=40.8u l=40.8u
xcvr2d VINR VSS cap_cmim w=40.8u l=40.8u

* reset gate
* xmrd copies the input finger's density, so node s and OUT sit about 0.1 V below IN
* xmrf is one short device near 0.1 uA in place of copies of mf, because it sets only
* OUT's level; xrdv is sized with it
xmrd rep rep VDD VDD sg13_lv_pmos w=6.3u l=0.5u
xrdv rep s VSS rhigh w=1u l=36u
xmss s nbf ss VSS sg13_lv_nmos w=0.5u l=2u
xrss ss VSS VSS rppd w=0.5u l=156u
xmpr vg pb VDD VDD sg13_lv_pmos w=0.15u l=3u
xmrf vg vg s VSS sg13_lv_nmos w=30u l=1u

* pmos bias and cascode gates
xmbp pb nbf sp VSS sg13_lv_nmos w=0.5u l=2u
xrsp sp VSS VSS rppd w=0.5u l=156u
xmpb pb pb VDD VDD sg13_lv_pmos w=2.5u l=2u
xcpb pb VDD cap_cmim w=26u l=26u
xmbpc vpc nbf spc VSS sg13_lv_nmos w=0.25u l=2u
xrspc spc VSS VSS rppd w=0.5u l=312u
xmpcb vpc vpc VDD VDD sg13_lv_pmos w=1u l=5u
xcpc vpc VDD cap_cmim w=18u l=18u
xmpnc vncd pb VDD VDD sg13_lv_pmos w=1.25u l=2u
xmncb vncd vncd VSS VSS sg13_lv_nmos w=0.22u l=8u
* cascode gate low-pass, 2.7 kHz
xrnc vncd vnc VSS rhigh w=0.5u l=2028u
xcnc_a vnc VSS cap_cmim w=40.8u l=40.8u
xcnc_b vnc VSS cap_cmim w=40.8u l=40.8u
xcnc_c vnc VSS cap_cmim w=40.8u l=40.8u
xcnc_d vnc VSS cap_cmim w=40.8u l=40.8u

* power-on bypass
* a few nA from pb charge xcpor, and while POR is high the sink-gate, vinr and cascode-gate
* filters are shorted and the reset gate gets a second 0.1 uA, so that none of them sets the
* start-up time
xmpt T pb VDD VDD sg13_lv_pmos w=0.15u l=40u
xcpor T VSS cap_cmim w=32u l=32u
xmpi POR T VDD VDD sg13_lv_pmos w=0.5u l=2u
xmni POR T VSS VSS sg13_lv_nmos w=0.5u l=2u
xmpi2 PORB POR VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmni2 PORB POR VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xsvn VR POR VINR VSS sg13_lv_nmos w=1u l=0.5u
xsvp VR PORB VINR VDD sg13_lv_pmos w=1u l=0.5u
xsfn IBCSA POR nbf VSS sg13_lv_nmos w=1u l=0.5u
xsfp IBCSA PORB nbf VDD sg13_lv_pmos w=1u l=0.5u
xscn vncd POR vnc VSS sg13_lv_nmos w=1u l=0.5u
xscp vncd PORB vnc VDD sg13_lv_pmos w=1u l=0.5u
xmgs GB PORB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmgb vg pb GB VDD sg13_lv_pmos w=0.15u l=3u

* start-up
* while the first stage is saturated low (IN below its level, x and fold2 near ground), h rises
* and xmhi follows it with 1 uA into IN until x returns; there is no latch or inverter on h,
* because a sharp release stalled the transient operating point at ss_cold
xmx h x VSS VSS sg13_lv_nmos w=2u l=0.5u
xmph h pb VDD VDD sg13_lv_pmos w=0.25u l=2u
xmhs hs pb VDD VDD sg13_lv_pmos w=1u l=2u
xmhi hs h IN VSS sg13_lv_nmos w=0.5u l=2u
.ends csa
