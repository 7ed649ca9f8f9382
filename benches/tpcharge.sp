tpcharge: test-pulse charge at code 10 into the CSA input

vdd vdd 0 {vdd}
vref vref_src 0 {vdd/2}
rref vref_src vref 1k

* bias currents
ibcsa vdd ibcsa 5u
rbcsa vdd ibcsa 10meg
ibsh vdd ibsh 2u
rbsh vdd ibsh 10meg
ibinj vdd ibinj 2u
rbinj vdd ibinj 10meg

* code 10 (01010), injector enabled, strobe at 2 us
vtpc4 tpc4_src 0 0
vtpc3 tpc3_src 0 {vdd}
vtpc2 tpc2_src 0 0
vtpc1 tpc1_src 0 {vdd}
vtpc0 tpc0_src 0 0
vtpen tpen_src 0 {vdd}
vtp tp_src 0 pwl(0 0 2u 0 2.001u {vdd})
rtpc4 tpc4_src tpc4 100
rtpc3 tpc3_src tpc3 100
rtpc2 tpc2_src tpc2 100
rtpc1 tpc1_src tpc1 100
rtpc0 tpc0_src tpc0 100
rtpen tpen_src tpen 100
rtp tp_src tp 100

* shaping code 16
vtc4 tc4_src 0 {vdd}
vtc3 tc3_src 0 0
vtc2 tc2_src 0 0
vtc1 tc1_src 0 0
vtc0 tc0_src 0 0
rtc4 tc4_src tc4 100
rtc3 tc3_src tc3 100
rtc2 tc2_src tc2 100
rtc1 tc1_src tc1 100
rtc0 tc0_src tc0 100

* injector through the ammeter into the CSA, detector model on IN
xinj tpc4 tpc3 tpc2 tpc1 tpc0 tp tpen ibinj inj vdd 0 injector
vammeter inj in 0
cdetector in 0 5p
ileakage 0 in 1n
xcsa in csaout ipz vinr ibcsa vdd 0 csa
xtcdac tc4 tc3 tc2 tc1 tc0 ibsh itc ifix vdd 0 tcdac
xshaper ipz vinr vref itc ifix shout vdd 0 shaper

.option method=gear reltol=1e-4
.save i(vammeter) v(in)

.control
tran 0.1n 2.3u 0 5n

* the ammeter carries no DC, so its integral over the edge is the injected charge
let charge = 0
if length(time) > 100
  let injected = integ(i(vammeter))
  linearize injected
  let charge = 1e15 * (injected[22999] - injected[19900])
end
echo "charge = $&charge"
.endc
.end
