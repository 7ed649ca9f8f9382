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
xmb0 IBBUF IBBUF VSS VSS sg13_lv_nmos w=1u l=0.5u  $ unit of every nmos mirror below

* switched sinks
* the mirrors are cut at their sources, so the gate line never has to recharge
xmbt tailn IBBUF swt VSS sg13_lv_nmos w=1u l=0.5u m=30  $ nmos tail, 50 uA at tt
xsbt swt eni VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2  $ 3 mV at 50 uA
xmbp pb IBBUF swp VSS sg13_lv_nmos w=1u l=0.5u m=5  $ pmos reference, 10 uA
xmbq vcp IBBUF swp VSS sg13_lv_nmos w=1u l=0.5u m=5  $ folding cascode bias, 10 uA
xsbp swp eni VSS VSS sg13_lv_nmos w=2u l=0.13u  $ 7 mV at 20 uA

* pmos reference and cascode bias
xmp0 pb pb VDD VDD sg13_lv_pmos w=5u l=0.5u  $ unit of every pmos mirror below
xmpu pb eni VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ holds the pmos mirrors off with EN low
xmpc vcn pb VDD VDD sg13_lv_pmos w=5u l=0.5u
xmnc vcn vcn VSS VSS sg13_lv_nmos w=1u l=1u  $ low W/L, vcn 0.52 V keeps xmbo 25 mV out of triode at tt
* the folding cascodes sit one strong-inversion Vsg below VDD, so sp1 and sp2 stay 0.25 V under VDD
xmpq vcp vcp VDD VDD sg13_lv_pmos w=1u l=1u
xmpt tailp pb VDD VDD sg13_lv_pmos w=5u l=0.5u m=6  $ pmos tail, 48 uA at tt

* input pairs
* small gates on purpose, because EN rises while the hold capacitor is isolated
* and their charge moves the held node (1.5 mV here, 34 mV with 27 um2 of gate)
xmn1 sp1 out_int tailn VSS sg13_lv_nmos w=5u l=0.3u  $ gm/ID 15 at 25 uA
xmn2 sp2 VIN tailn VSS sg13_lv_nmos w=5u l=0.3u
xmp3 sn3 out_int tailp VDD sg13_lv_pmos w=10u l=0.3u ng=2  $ gm/ID 12 at 24 uA
xmp4 sn4 VIN tailp VDD sg13_lv_pmos w=10u l=0.3u ng=2

* folded summing stage
* both pairs fold into cascode sources, so their drains no longer sit at x. With the nmos pair's
* drain at x the pair left saturation at ss_hot, and with the pmos pair's drain at x the buffer
* lost 3.5 mV at VREF - 0.2 V at ff_hot (buf_range)
xmp1 sp1 pb VDD VDD sg13_lv_pmos w=5u l=0.5u m=8  $ 83 uA, above the nmos tail so xmp1c never cuts off
xmp2 sp2 pb VDD VDD sg13_lv_pmos w=5u l=0.5u m=8
xmp1c dp3 vcp sp1 VDD sg13_lv_pmos w=20u l=0.3u ng=4  $ 0.66 mS against the sp1 node
xmp2c x vcp sp2 VDD sg13_lv_pmos w=20u l=0.3u ng=4
* wide-swing cascode mirror. A pair that is cut off at the end of the range still leaves the
* top current in dp3, so the mirror pole stays fast at every input level
xmn3c dp3 vck sn3 VSS sg13_lv_nmos w=32u l=0.3u ng=4  $ weak inversion, low Vgs for the wide swing
xmn3 sn3 dp3 VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2  $ 80 to 170 uA over the range, vdsat 0.15 V
xmn4c x vck sn4 VSS sg13_lv_nmos w=32u l=0.3u ng=4
xmn4 sn4 dp3 VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2
xmpk vck pb VDD VDD sg13_lv_pmos w=5u l=0.5u
xmnk vck vck VSS VSS sg13_lv_nmos w=0.6u l=0.6u  $ vck 0.55 V, sn3 0.19 V at tt

* output stage
* x is pulled to VDD with EN low, so the idle buffers on one bus have a defined operating point
* (two of them left it floating and ngspice found none at ss, 1.32 V, -40 C). With the pairs'
* drains at x, this pull-up moved the held node by 40 mV at power-up; the folding cascodes now
* stand between them
xmxu x eni VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmo out_int x VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16  $ gm/ID 8 at 310 uA, 2.6 mS against 1.2 pF of bus
xmoc out_int vcn sinkb VSS sg13_lv_nmos w=120u l=0.5u ng=20  $ cascode, 0.44 V of margin at tt
* the sink has its own 46 uA diode. Fed from IBBUF (200 units on one 2 uA diode) the gate line
* took 27 ns to recover from the slot's kick and settle read 0.79 mV at ss_hot
xmpo nbo pb VDD VDD sg13_lv_pmos w=5u l=0.5u m=4
xmno nbo nbo swo VSS sg13_lv_nmos w=1u l=0.5u m=20
xmbo sinkb nbo swo VSS sg13_lv_nmos w=1u l=0.5u m=160  $ 310 uA for 280 V/us down
xsbo swo eni VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6  $ 7 mV at 350 uA

* miller compensation, 1.3 kohm and 0.94 pF
* set between ff_cold, where the phase margin is least, and the slow corners' settling at the bottom
* of the range, where the pmos pair alone carries the loop
xrz x zc VSS rppd w=0.5u l=2.5u
xcc zc out_int cap_cmim w=25u l=25u

* read switch
* l=0.3u for its lower threshold, 330 ohm at 1.08 V and -40 C in mid range
xsn out_int rdi OUT VSS sg13_lv_nmos w=30u l=0.3u ng=6
xsp out_int rdb OUT VDD sg13_lv_pmos w=40u l=0.3u ng=8
.ends
