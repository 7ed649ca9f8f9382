.subckt outbuf VIN OUT EN RD IBBUF VDD VSS

* enable and read drivers
xmen1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmen2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmen3 eni enb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmen4 eni enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrd1 rdb RD VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrd2 rdb RD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrd3 rdi rdb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmrd4 rdi rdb VSS VSS sg13_lv_nmos w=2u l=0.13u

* reference diode
* it keeps the 2 uA bench current with EN low, so the switched mirrors start within a few ns
xmb0 IBBUF IBBUF VSS VSS sg13_lv_nmos w=1u l=0.5u

* switched sinks
* the mirrors are cut at their sources, so the gate line never has to recharge
xmbt tailn IBBUF swt VSS sg13_lv_nmos w=1u l=0.5u m=30
xsbt swt eni VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmbp pb IBBUF swp VSS sg13_lv_nmos w=1u l=0.5u m=5
xsbp swp eni VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbo sinkb IBBUF swo VSS sg13_lv_nmos w=1u l=0.5u m=200
xsbo swo eni VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6

* pmos reference and cascode bias
xmp0 pb pb VDD VDD sg13_lv_pmos w=5u l=0.5u
xmpu pb eni VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmpc vcn pb VDD VDD sg13_lv_pmos w=5u l=0.5u
xmnc vcn vcn VSS VSS sg13_lv_nmos w=0.5u l=1u
* gm/ID 9 at 47 uA
xmpt tailp pb VDD VDD sg13_lv_pmos w=5u l=0.5u m=6

* input pairs
* small gates on purpose, because EN rises while the hold capacitor is isolated
* and their charge moves the held node (2 mV over the range here, 34 mV with 27 um2 of gate)
* nmos pair covers the top of the range, gm/ID 15 at 23 uA
xmn1 dn1 out_int tailn VSS sg13_lv_nmos w=5u l=0.3u
xmn2 x VIN tailn VSS sg13_lv_nmos w=5u l=0.3u
* same Vsg as xmo, so dn1 sits at the level of x
xmp1 dn1 dn1 VDD VDD sg13_lv_pmos w=12u l=1u ng=2
xmp2 x dn1 VDD VDD sg13_lv_pmos w=12u l=1u ng=2
* pmos pair covers the bottom of the range, gm/ID 12 at 23 uA
xmp3 dp3 out_int tailp VDD sg13_lv_pmos w=10u l=0.3u ng=2
xmp4 x VIN tailp VDD sg13_lv_pmos w=10u l=0.3u ng=2
* wide-swing cascode mirror: with stacked diodes (2 Vgs) the cascode under x left saturation at
* ss_cold, where x sits at 0.46 V, and the buffer lost 11 mV at VREF - 0.2 V (buf_range)
xmn3c dp3 vck sn3 VSS sg13_lv_nmos w=64u l=0.6u ng=8
xmn3 sn3 dp3 VSS VSS sg13_lv_nmos w=5u l=1u  $ strong enough inversion that dp3 clears sn3 by a cascode's vdsat
xmn4c x vck sn4 VSS sg13_lv_nmos w=64u l=0.6u ng=8
xmn4 sn4 dp3 VSS VSS sg13_lv_nmos w=5u l=1u
* cascode gate at 32 times xmn3c's current density, about 0.2 V above sn3
xmpk vck pb VDD VDD sg13_lv_pmos w=5u l=0.5u
xmnk vck vck VSS VSS sg13_lv_nmos w=0.9u l=0.6u

* output stage
* x is left floating with EN low: a pull-up here moved the held node by 40 mV at power-up
* gm/ID 8 at 320 uA, 2.7 mS against 1.2 pF of bus
xmo out_int x VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16
* cascoded sink, 320 uA for 250 V/us down
xmoc out_int vcn sinkb VSS sg13_lv_nmos w=120u l=0.5u ng=20

* miller compensation, 2.1 kohm and 0.73 pF
xrz x zc VSS rppd w=0.5u l=4u
xcc zc out_int cap_cmim w=22u l=22u

* read switch
* l=0.3u for its lower threshold, 330 ohm at 1.08 V and -40 C in mid range
xsn out_int rdi OUT VSS sg13_lv_nmos w=30u l=0.3u ng=6
xsp out_int rdb OUT VDD sg13_lv_pmos w=40u l=0.3u ng=8

* estimated wire load
xcw_x x VSS cparasitic c=5f
xcw_o out_int VSS cparasitic c=10f
xcw_b OUT VSS cparasitic c=5f
xcw_t tailn VSS cparasitic c=2f
xcw_p tailp VSS cparasitic c=2f
.ends
