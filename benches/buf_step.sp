buf_step: 10 mV step into the enabled buffer, 1 pF on OUT

vdd vdd 0 {vdd}
vref vref_src 0 {vdd/2}
rref vref_src vref 1k

* steps at the bottom, middle and top of the held range
vstep step 0 pwl(0 0 400n 0 401n 10m)
vlo lo_src vref {-0.2}
vmi mi_src vref 0
vhi hi_src vref {0.2}
elo lo_step lo_src step 0 1
emi mi_step mi_src step 0 1
ehi hi_step hi_src step 0 1
rlo lo_step vlo 100
rmi mi_step vmi 100
rhi hi_step vhi 100

* buffer enabled and read switch closed throughout
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 100
vrd rd_src 0 pwl(0 0 200n 0 201n {vdd})
rrd rd_src rd 100

ib1 vdd ib1 2u
rb1 vdd ib1 10meg
ib2 vdd ib2 2u
rb2 vdd ib2 10meg
ib3 vdd ib3 2u
rb3 vdd ib3 10meg

xb1 vlo out1 en rd ib1 vdd 0 outbuf
xb2 vmi out2 en rd ib2 vdd 0 outbuf
xb3 vhi out3 en rd ib3 vdd 0 outbuf
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p

.option method=gear reltol=1e-4
.save v(out1) v(out2) v(out3)

.control
tran 0.1n 600n 0 0.2n
wrdata step.txt v(out1) v(out2) v(out3)
.endc
.end
