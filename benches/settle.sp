settle: two held channels read in turn on one 1 pF bus, both orders

* supply and references
vdd vdd 0 {vdd}
vref vref_src 0 {vdd/2}
rref vref_src vref 1k

* channel levels, tracked through 10 kohm and then held
vhi hi_src vref {0.235}
vlo lo_src vref {-0.235}

* bias currents, one reference a buffer
ib1 vdd ib1 2u
rb1 vdd ib1 10meg
ib2 vdd ib2 2u
rb2 vdd ib2 10meg
ib3 vdd ib3 2u
rb3 vdd ib3 10meg
ib4 vdd ib4 2u
rb4 vdd ib4 10meg

* common hold strobe, high from 0.8 us
vhold hold_src 0 pwl(0 0 0.8u 0 0.801u {vdd})
rhold hold_src hold 100

* first order: slot 1 reads B (1.3 us), slot 2 reads A (1.4 us)
* A is read at 1.0 us beforehand, so that every measured slot starts from the other end
rsa1 hi_src va1 10k
rsb1 lo_src vb1 10k
xha1 va1 vha1 hold vdd 0 hold
xhb1 vb1 vhb1 hold vdd 0 hold
xba1 vha1 bus1 ena1 rda1 ib1 vdd 0 outbuf
xbb1 vhb1 bus1 enb1 rdb1 ib2 vdd 0 outbuf
cbus1 bus1 0 1p
vena1 ena1_src 0 pwl(0 0 0.9u 0 0.901u {vdd} 1.1u {vdd} 1.101u 0 1.3u 0 1.301u {vdd} 1.5u {vdd} 1.501u 0)
vrda1 rda1_src 0 pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.4u 0 1.401u {vdd} 1.5u {vdd} 1.501u 0)
venb1 enb1_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.4u {vdd} 1.401u 0)
vrdb1 rdb1_src 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.4u {vdd} 1.401u 0)
rena1 ena1_src ena1 100
rrda1 rda1_src rda1 100
renb1 enb1_src enb1 100
rrdb1 rdb1_src rdb1 100

* second order: slot 1 reads A, slot 2 reads B, after B was read at 1.0 us
rsa2 hi_src va2 10k
rsb2 lo_src vb2 10k
xha2 va2 vha2 hold vdd 0 hold
xhb2 vb2 vhb2 hold vdd 0 hold
xba2 vha2 bus2 ena2 rda2 ib3 vdd 0 outbuf
xbb2 vhb2 bus2 enb2 rdb2 ib4 vdd 0 outbuf
cbus2 bus2 0 1p
vena2 ena2_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.4u {vdd} 1.401u 0)
vrda2 rda2_src 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.4u {vdd} 1.401u 0)
venb2 enb2_src 0 pwl(0 0 0.9u 0 0.901u {vdd} 1.1u {vdd} 1.101u 0 1.3u 0 1.301u {vdd} 1.5u {vdd} 1.501u 0)
vrdb2 rdb2_src 0 pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.4u 0 1.401u {vdd} 1.5u {vdd} 1.501u 0)
rena2 ena2_src ena2 100
rrda2 rda2_src rda2 100
renb2 enb2_src enb2 100
rrdb2 rdb2_src rdb2 100

.option method=gear reltol=1e-4
.save v(bus1) v(bus2) v(vha1) v(vhb1) v(vha2) v(vhb2)

.control
tran 0.1n 1.5u 0 0.5n
wrdata settle.txt v(bus1) v(bus2)
.endc
.end
