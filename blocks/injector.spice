.subckt injector TPC4 TPC3 TPC2 TPC1 TPC0 TP TPEN IBINJ INJ VDD VSS

* reference, two units at 2 uA
* it keeps the bench current with TPEN low, and every copied current is switched off
xmref0 IBINJ IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmref1 IBINJ IBINJ VSS VSS sg13_lv_nmos w=1u l=6u

* code drivers
xmc4p tpcb4 TPC4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmc4n tpcb4 TPC4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd4p tpcd4 tpcb4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd4n tpcd4 tpcb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmc3p tpcb3 TPC3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmc3n tpcb3 TPC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd3p tpcd3 tpcb3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd3n tpcd3 tpcb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmc2p tpcb2 TPC2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmc2n tpcb2 TPC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd2p tpcd2 tpcb2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd2n tpcd2 tpcb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmc1p tpcb1 TPC1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmc1n tpcb1 TPC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd1p tpcd1 tpcb1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd1n tpcd1 tpcb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmc0p tpcb0 TPC0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmc0n tpcb0 TPC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd0p tpcd0 tpcb0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd0n tpcd0 tpcb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmep tpenb TPEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmen tpenb TPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmfp tpend tpenb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmfn tpend tpenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* binary array of 1 uA units
* one instance a unit so that each draws its own mismatch, 6 um2 a unit at about gm/ID 9
xmu4_0 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_1 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_2 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_3 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_4 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_5 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_6 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_7 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_8 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_9 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_10 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_11 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_12 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_13 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_14 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu4_15 bit4 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xsw4 bit4 tpcd4 dac VSS sg13_lv_nmos w=4u l=0.13u
xmu3_0 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_1 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_2 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_3 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_4 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_5 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_6 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu3_7 bit3 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xsw3 bit3 tpcd3 dac VSS sg13_lv_nmos w=2u l=0.13u
xmu2_0 bit2 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu2_1 bit2 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu2_2 bit2 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu2_3 bit2 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xsw2 bit2 tpcd2 dac VSS sg13_lv_nmos w=1u l=0.13u
xmu1_0 bit1 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xmu1_1 bit1 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xsw1 bit1 tpcd1 dac VSS sg13_lv_nmos w=1u l=0.13u
xmu0_0 bit0 IBINJ VSS VSS sg13_lv_nmos w=1u l=6u
xsw0 bit0 tpcd0 dac VSS sg13_lv_nmos w=1u l=0.13u

* enable switch
xsen dac tpend tail VSS sg13_lv_nmos w=4u l=0.13u

* steering pair
* TP high steers the current into load2, so load1 rises and charge flows into INJ
xmtp1 tpb TP VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtn1 tpb TP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmtp2 tpd tpb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtn2 tpd tpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1 load1 tpb tail VSS sg13_lv_nmos w=2u l=0.13u
xms2 load2 tpd tail VSS sg13_lv_nmos w=2u l=0.13u

* half-size dummies cancel the gate feedthrough of the opposite driver
xmk1 load1 tpd load1 VSS sg13_lv_nmos w=1u l=0.13u
xmk2 load2 tpb load2 VSS sg13_lv_nmos w=1u l=0.13u

* matched loads, 8.8 kohm
xr1 VDD load1 VSS rppd w=1u l=33u
xr2 VDD load2 VSS rppd w=1u l=33u

* injection capacitor, 200 fF for 1.76 fC a code step with 8.8 mV on load1
xcinj load1 INJ cap_cmim w=11.55u l=11.55u

* estimated wire load
xcw_l1 load1 VSS cparasitic c=5f
xcw_l2 load2 VSS cparasitic c=5f
xcw_inj INJ VSS cparasitic c=5f
xcw_tail tail VSS cparasitic c=5f
.ends
