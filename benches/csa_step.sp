csa output overshoot for a 0.5 MIP charge step

.param code=16
.param qstep={0.5*3.52e-15}
.param istep={qstep/11e-9}

vdd vdd 0 {vdd}
ibcsa vdd ibcsa 5u
rbcsa vdd ibcsa 10meg
ibsh vdd ibsh 2u
rbsh vdd ibsh 10meg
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

* detector with its leakage, and the charge as a 10 ns pulse with 1 ns edges
cdet in 0 5p
ileak 0 in 1n
iq 0 in pwl(0 0 5u 0 5.001u {istep} 5.011u {istep} 5.012u 0)

xcsa in out ipz vinr ibcsa vdd 0 csa
xdac tc4 tc3 tc2 tc1 tc0 ibsh itc ifix vdd 0 tcdac
xsh ipz vinr vref itc ifix shout vdd 0 shaper

.options method=gear reltol=1e-4
.control
* newton, then gmin and source stepping, then a 3 ms transient, three times the start-up
* limit, because on the extracted csa stepping failed at ss_cold; the transient takes 10 us
* steps, since in 1 us steps it stopped at ff_cold on a step too small
optran 0 1 1 10u 3m 0
save v(out)
tran 1n 7u 0 2n
* the overshoot is measured from this file by benches/post.py
wrdata step.txt v(out)
.endc
.end
