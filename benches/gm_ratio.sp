gm_i over gm_f of the shaper, small signal, at -40, 27 and 85 C and codes 0, 16 and 31

.param code=16

vdd vdd 0 {vdd}
ibsh vdd ibsh 2u
rbsh vdd ibsh 10meg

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

xdac tc4 tc3 tc2 tc1 tc0 ibsh itc ifix vdd 0 tcdac
xbias itc ifix nb nf vdd 0 shaper_bias

* gm_i and gm_f wired as in the shaper, outputs held at the baseline
vref vref 0 {vdd/2}
vdiff diff 0 0
ein v1 vref diff 0 1
vouti outi 0 {vdd/2}
xgmi1 v1 vref outi nb itc vdd 0 shaper_gm
xgmi2 v1 vref outi nb itc vdd 0 shaper_gm
xgmi3 v1 vref outi nb itc vdd 0 shaper_gm
xgmi4 v1 vref outi nb itc vdd 0 shaper_gm
xgmi5 v1 vref outi nb itc vdd 0 shaper_gm
ef shout vref diff 0 1
xgmf vref shout shout nb itc vdd 0 shaper_gm

* the same six units around a free shout, whose dc gain from v1 also counts the units'
* output conductance at shout
xsi1 v1 vref sfree nb itc vdd 0 shaper_gm
xsi2 v1 vref sfree nb itc vdd 0 shaper_gm
xsi3 v1 vref sfree nb itc vdd 0 shaper_gm
xsi4 v1 vref sfree nb itc vdd 0 shaper_gm
xsi5 v1 vref sfree nb itc vdd 0 shaper_gm
xsf vref sfree sfree nb itc vdd 0 shaper_gm

* the cells above live in the shaper's netlist, which is read only when a shaper is placed
xparked 0 0 0 0 0 0 0 0 shaper

.options method=gear reltol=1e-4
.control
foreach t -40 27 85
  * a figure's name takes no minus sign
  set tl = $t
  if $t < 0
    set tl = m40
  end
  foreach c 0 16 31
    alterparam code=$c
    reset
    option temp=$t
    dc vdiff -2m 2m 1m
    let gi = (i(vouti)[0]-i(vouti)[4])/4m
    let gf = (i(ef)[4]-i(ef)[0])/4m
    let ratio = gi/gf
    let gain = (v(sfree)[4]-v(sfree)[0])/4m
    let giu = gi*1e6
    let gfu = gf*1e6
    echo "t{$tl}_c{$c}_gmi_us = $&giu"
    echo "t{$tl}_c{$c}_gmf_us = $&gfu"
    echo "t{$tl}_c{$c}_ratio = $&ratio"
    echo "t{$tl}_c{$c}_shout_gain = $&gain"
  end
end
.endc
.end
