.subckt hold VIN VH HOLD VDD VSS

* hold input buffer
xmi1 holdb HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
xmi2 holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* non-overlap generator, track phase
xmt1 tr_nor HOLD VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt2 tr_mid hd_late tr_nor VDD sg13_lv_pmos w=2u l=0.13u
xmt3 tr_mid HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4 tr_mid hd_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5 trb tr_mid VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt6 trb tr_mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt7 tr trb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt8 tr trb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* non-overlap generator, hold phase
xmh1 hd_nor holdb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmh2 hd_mid tr_late hd_nor VDD sg13_lv_pmos w=2u l=0.13u
xmh3 hd_mid holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmh4 hd_mid tr_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmh5 hdb hd_mid VDD VDD sg13_lv_pmos w=1u l=0.13u
xmh6 hdb hd_mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmh7 hd hdb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmh8 hd hdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* feedback taps, one inverter after each phase
xmd1 tr_late trb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd2 tr_late trb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd3 hd_late hdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmd4 hd_late hdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* track switch
xsn VIN tr VH VSS sg13_lv_nmos w=2u l=0.13u
xsp VIN trb VH VDD sg13_lv_pmos w=4u l=0.13u

* half-size dummies, closed in the hold phase to take back the switch charge
xdn VH hd VH VSS sg13_lv_nmos w=1u l=0.13u
xdp VH hdb VH VDD sg13_lv_pmos w=2u l=0.13u

* hold capacitor, 2.1 pF
xch VH VSS cap_cmim w=37.5u l=37.5u
.ends
