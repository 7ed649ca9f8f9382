held baseline of the channel at code 16, no event
.include blocks/channel.spice
.option method=gear reltol=1e-4 maxord=2

vsupply vdd 0 {vdd}
iibcsa vdd ibcsa dc 5u
ribcsa vdd ibcsa 10meg
iibsh vdd ibsh dc 2u
ribsh vdd ibsh 10meg
iibbuf vdd ibbuf dc 2u
ribbuf vdd ibbuf 10meg
iibinj vdd ibinj dc 2u
ribinj vdd ibinj 10meg
vvref vref_src 0 {vdd/2}
rvref vref_src vref 1k

* readout cycle without an event at 2 us
vhold hold_src 0 pwl(0 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)
rhold hold_src hold 100
ven en_src 0 pwl(0 0 3.6u 0 3.601u {vdd} 3.8u {vdd} 3.801u 0)
ren en_src en 100
vrd rd_src 0 pwl(0 0 3.7u 0 3.701u {vdd} 3.8u {vdd} 3.801u 0)
rrd rd_src rd 100

* code 16, injector off
vtc4 tc4_src 0 {vdd}
rtc4 tc4_src tc4 100
vtc3 tc3_src 0 0
rtc3 tc3_src tc3 100
vtc2 tc2_src 0 0
rtc2 tc2_src tc2 100
vtc1 tc1_src 0 0
rtc1 tc1_src tc1 100
vtc0 tc0_src 0 0
rtc0 tc0_src tc0 100
vtp tp_src 0 0
rtp tp_src tp 100
vtpen tpen_src 0 0
rtpen tpen_src tpen 100
vtpc4 tpc4_src 0 0
rtpc4 tpc4_src tpc4 100
vtpc3 tpc3_src 0 0
rtpc3 tpc3_src tpc3 100
vtpc2 tpc2_src 0 0
rtpc2 tpc2_src tpc2 100
vtpc1 tpc1_src 0 0
rtpc1 tpc1_src tpc1 100
vtpc0 tpc0_src 0 0
rtpc0 tpc0_src tpc0 100

* detector and bus
cdetector in 0 5p
ileakage 0 in dc 1n
cbus out 0 1p

xdut in out vref ibcsa ibsh ibbuf ibinj hold en rd tp tpen tpc4 tpc3 tpc2 tpc1 tpc0
+ tc4 tc3 tc2 tc1 tc0 vdd 0 channel

.control
tran 10n 3.8u 0 20n
meas tran held find v(out) at=3.73u
meas tran reference find v(vref) at=3.73u
let baseline = (held - reference) * 1000
echo "baseline = $&baseline"
.endc
.end
