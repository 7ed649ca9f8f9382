.subckt csa IN OUT IPZ VINR IBCSA VDD VSS

* input device, 20 fingers of 10 um between dummies
* 200 um2 of gate, 145 uA, gm 2.9 mS at gm/ID 20.6 (tt)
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

* folding sink and branch into the mirror
* the input current is set as the difference of the two sinks, 160 uA less 10 uA
xms1 fold nbf VSS VSS sg13_lv_nmos w=0.75u l=2u m=64  $ gm/ID 9, keeps its noise under half the input's
xmnc1 d1 vnc fold VSS sg13_lv_nmos w=5u l=0.5u
xmpc1 d1 vpc a1 VDD sg13_lv_pmos w=10u l=0.5u
xmp1 a1 d1 VDD VDD sg13_lv_pmos w=10u l=2u

* output branch of the first stage
xms2 fold2 nbf VSS VSS sg13_lv_nmos w=0.75u l=2u m=4
xmnc2 x vnc fold2 VSS sg13_lv_nmos w=5u l=0.5u
xmpc2 x vpc a2 VDD sg13_lv_pmos w=10u l=0.5u
xmp2 a2 d1 VDD VDD sg13_lv_pmos w=10u l=2u

* output stage and miller compensation
* the mirror makes the first stage non-inverting, so a common-source second stage keeps the loop inverting
xmo OUT x VDD VDD sg13_lv_pmos w=96u l=0.5u ng=12  $ 60 uA class A, sources freely for negative charge
xmso OUT nbf VSS VSS sg13_lv_nmos w=0.75u l=2u m=24  $ 60 uA sink: slews 8 pF of cz 0.27 V in under 0.1 us, so the pz current keeps its shape for either sign
xrz x z VSS rppd w=1u l=15u
xcc z OUT cap_cmim w=36.5u l=36.5u  $ 2 pF: the 3 times gm of the output stage moves the cz pole up, so half the former 4 pF holds the step overshoot

* feedback and reset
xcf IN OUT cap_cmim w=11.5u l=11.5u
xmf IN vg OUT VSS sg13_lv_nmos w=0.15u l=10u  $ 1 nA in weak inversion, tau near 5 us

* pole-zero copies
* every copy is xmf with its drain on IPZ, and every cz unit is xcf with its top plate on IPZ
xmz1 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz2 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz3 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz4 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz5 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz6 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz7 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz8 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz9 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz10 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz11 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz12 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz13 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz14 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz15 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz16 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz17 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz18 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz19 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz20 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz21 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz22 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz23 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz24 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz25 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz26 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz27 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz28 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz29 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz30 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz31 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz32 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz33 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz34 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz35 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz36 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz37 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz38 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz39 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz40 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz41 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz42 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz43 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz44 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz45 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz46 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz47 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz48 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz49 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz50 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz51 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz52 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz53 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz54 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz55 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz56 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz57 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz58 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz59 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz60 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz61 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz62 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz63 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz64 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz65 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz66 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz67 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz68 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz69 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz70 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz71 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz72 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz73 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz74 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz75 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz76 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz77 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz78 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz79 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
xmz80 IPZ vg OUT VSS sg13_lv_nmos w=0.15u l=10u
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
* a narrow input finger regulated through its own cascode, so VINR equals IN's level and the
* copies on IPZ see the reset device's own drain and source voltages for either sign of signal
xmr rf VINR VDD VDD sg13_lv_pmos w=5.6u l=0.5u  $ 10u reads 22 mV above IN (tt), 5u 4 mV below
xmsf rf nbf VSS VSS sg13_lv_nmos w=0.75u l=2u m=2
xmrc VINR vncd rf VSS sg13_lv_nmos w=5u l=0.5u  $ on the unfiltered gate: with the slow one, VINR latched high at power-up (ss_cold)
xmpv VINR pb VDD VDD sg13_lv_pmos w=1.25u l=2u
* the replica's noise reaches the shaper input one to one (97 % of the output noise at
* ff_cold with 1 pF here), so VINR carries 10 pF; a 3 Mohm rhigh low-pass in front of it
* left the whole channel without a true operating point at ss_cold
xcvr VINR VSS cap_cmim w=81.6u l=81.6u

* reset gate
* xmrf is 250 copies of xmf at 250 times its current, so OUT settles at the level of node s
xmrd rep rep VDD VDD sg13_lv_pmos w=6.33u l=0.5u
xrdv rep s VSS rhigh w=1u l=30u  $ OUT sits about 0.1 V below IN
xmsr s nbf VSS VSS sg13_lv_nmos w=0.75u l=2u
xmpr vg pb VDD VDD sg13_lv_pmos w=0.25u l=2u
xmrf vg vg s VSS sg13_lv_nmos w=0.15u l=10u m=250
xcvg vg VSS cap_cmim w=36.5u l=36.5u

* bias
xmb0 IBCSA IBCSA VSS VSS sg13_lv_nmos w=1.5u l=2u
xmbp pb IBCSA VSS VSS sg13_lv_nmos w=0.75u l=2u
xmpb pb pb VDD VDD sg13_lv_pmos w=2.5u l=2u
xcpb pb VDD cap_cmim w=26u l=26u
xmbpc vpc IBCSA VSS VSS sg13_lv_nmos w=0.375u l=2u
xmpcb vpc vpc VDD VDD sg13_lv_pmos w=1u l=5u
xcpc vpc VDD cap_cmim w=18u l=18u
xmpnc vncd pb VDD VDD sg13_lv_pmos w=1.25u l=2u
xmncb vncd vncd VSS VSS sg13_lv_nmos w=0.2u l=6u  $ fold nodes near 0.3 V
* cascode gate low-pass, 10 kHz: the noise of its bias chain moved the fold nodes
xrnc vncd vnc VSS rhigh w=0.5u l=1103u
xcnc vnc VSS cap_cmim w=57.7u l=57.7u

* sink gate filter
* the sinks mirror the reference 32 times, so its noise is filtered by a pair of idle diodes onto 3.7 pF
* the diodes alone settle in milliseconds, so the filter is shorted by xmfs while the loop is
* saturated and by xmfu while the sinks are off (fold at the top), and both are off in operation
xmfl1 IBCSA IBCSA nbf VSS sg13_lv_nmos w=0.15u l=1u
xmfl2 nbf nbf IBCSA VSS sg13_lv_nmos w=0.15u l=1u
xmfs IBCSA h nbf VSS sg13_lv_nmos w=0.3u l=0.13u
xmfu IBCSA fold nbf VSS sg13_lv_nmos w=0.3u l=0.5u
xcfl nbf VSS cap_cmim w=50u l=50u

* start-up
* while the first stage is saturated low (IN below its level, OUT at the top) 1 uA is fed into IN
* the release is delayed by xchb, so OUT overshoots low and the reset brings it back quickly from below
xmx h x VSS VSS sg13_lv_nmos w=0.5u l=1u
xmph h pb VDD VDD sg13_lv_pmos w=0.25u l=2u
xminp hb h VDD VDD sg13_lv_pmos w=0.15u l=4u
xminn hb h VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xchb hb VSS cap_cmim w=7u l=7u
xmhs hs pb VDD VDD sg13_lv_pmos w=1u l=2u
xmhi IN hb hs VDD sg13_lv_pmos w=0.5u l=0.5u

* estimated wire load
xcw_out OUT VSS cparasitic c=10f
xcw_in IN VSS cparasitic c=5f
xcw_fold fold VSS cparasitic c=10f
xcw_fold2 fold2 VSS cparasitic c=2f
xcw_x x VSS cparasitic c=3f
xcw_d1 d1 VSS cparasitic c=3f
.ends csa
