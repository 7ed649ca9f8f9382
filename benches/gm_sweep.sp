shaper unit transconductor, dc sweeps in each of its three connections at codes 0, 16 and 31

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

* one unit each as gm_d (output at the cr stage's input), gm_i (output at the baseline)
* and gm_f (output on its own input)
vref vref 0 {vdd/2}
vdiff diff 0 0
egmd ind vref diff 0 1
egmi ini vref diff 0 1
egmf inf vref diff 0 1
vipz outd 0 {vdd/2+0.15}
vshout outi 0 {vdd/2}
xgmd ind vref outd nb itc vdd 0 shaper_gm
xgmi ini vref outi nb itc vdd 0 shaper_gm
xgmf vref inf inf nb itc vdd 0 shaper_gm

* the cells above live in the shaper's netlist, which is read only when a shaper is placed
xparked 0 0 0 0 0 0 0 0 shaper

.options method=gear reltol=1e-4
.control
foreach c 0 16 31
  alterparam code=$c
  reset

  * gm_d and gm_i see v1, 131 mV at 13 MIPs
  dc vdiff -0.131 0.131 1m
  let iout = -1*i(vipz)
  let gm = deriv(iout)
  meas dc g0 find gm at=0
  meas dc ihi find iout at=0.131
  meas dc ilo find iout at=-0.131
  meas dc imid find iout at=0
  let gmus = abs(g0)*1e6
  let comp = 100*max(1-(ihi-imid)/(0.131*g0), 1-(imid-ilo)/(0.131*g0))
  echo "gmd_c{$c}_gm_us = $&gmus"
  echo "gmd_c{$c}_compression_pct = $&comp"

  let iout = -1*i(vshout)
  let gm = deriv(iout)
  meas dc g0 find gm at=0
  meas dc ihi find iout at=0.131
  meas dc ilo find iout at=-0.131
  meas dc imid find iout at=0
  let gmus = abs(g0)*1e6
  let comp = 100*max(1-(ihi-imid)/(0.131*g0), 1-(imid-ilo)/(0.131*g0))
  echo "gmi_c{$c}_gm_us = $&gmus"
  echo "gmi_c{$c}_compression_pct = $&comp"

  * gm_f sees shout, 215 mV at the top of the gain window
  dc vdiff -0.215 0.215 1m
  let iout = i(egmf)
  let gm = deriv(iout)
  meas dc g0 find gm at=0
  meas dc ihi find iout at=0.215
  meas dc ilo find iout at=-0.215
  meas dc imid find iout at=0
  let gmus = abs(g0)*1e6
  let comp = 100*max(1-(ihi-imid)/(0.215*g0), 1-(imid-ilo)/(0.215*g0))
  echo "gmf_c{$c}_gm_us = $&gmus"
  echo "gmf_c{$c}_compression_pct = $&comp"
end
.endc
.end
