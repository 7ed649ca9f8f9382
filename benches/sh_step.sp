sh_step: shaper feedback stages, small current steps, real csa and hold around it

.param code=16

vdd vdd 0 {vdd}
ibcsa vdd ibcsa 5u
rbcsa vdd ibcsa 10meg
ibsh vdd ibsh 2u
rbsh vdd ibsh 10meg
ibbuf vdd ibbuf 2u
rbbuf vdd ibbuf 10meg
vrefs vrefs 0 {vdd/2}
rref vrefs vref 1k

* shaping-time code
vtc4 tc4d 0 {vdd*floor(code/16)}
vtc3 tc3d 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtc2 tc2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtc1 tc1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtc0 tc0d 0 {vdd*(code-2*floor(code/2))}
rtc4 tc4d tc4 100
rtc3 tc3d tc3 100
rtc2 tc2d tc2 100
rtc1 tc1d tc1 100
rtc0 tc0d tc0 100

* detector with its leakage
cdet in 0 5p
ileak 0 in 1n

xcsa in csaout ipz vinr ibcsa vdd 0 csa
xdac tc4 tc3 tc2 tc1 tc0 ibsh itc ifix vdd 0 tcdac
* the shaper's reference input is taken from the csa's reference level, found by an operating
* point first, and stepped by 1 mV through 1 kohm
* the first guess follows the supply, because at 0.75 V the first operating point failed its
* stepping at ff_cold
.param vinr0={0.7*vdd}
vinrb vinrs 0 pwl(0 {vinr0} 5u {vinr0} 5.001u {vinr0+1m})
rinrb vinrs vinrsh 1k
xsh ipz vinrsh vref itc ifix shout vdd 0 shaper

* hold tracking, buffer off: the shaper's real load
vhold hold 0 0
ven en 0 0
vrd rd 0 0
xhold shout vh hold vdd 0 hold
xbuf vh out en rd ibbuf vdd 0 outbuf
cbus out 0 1p

* cr stage: the reference step at 5 us, followed at ipz by the amplifier's loop around c2
* rc stage: 10 nA into shout at 30 us, with 1 ns edges through 10 Mohm, settled by gm_f around c_i
vsi stepi 0 pwl(0 0 30u 0 30.001u 0.1)
rsi stepi shout 10meg

* rsi loads shout with 54 nA toward ground, and from a cold start gmin stepping then failed at
* ss_cold; this hint at the baseline lets the plain operating point converge at every corner
.nodeset v(shout)={vdd/2}

* newton, then gmin and source stepping, then a 3 ms transient, three times the start-up
* limit: with the extracted shaper stepping failed at ss_cold, and ngspice's own short
* transient left the csa output at the rail
.options method=gear reltol=1e-4
.control
optran 0 1 1 1u 3m 0
op
let v0 = v(vinr)
alterparam vinr0 = $&v0
reset
save v(ipz) v(shout)
tran 2n 48u
* the overshoot of each stage is measured from this file by benches/post.py
wrdata step.txt v(ipz) v(shout)
.endc
.end
