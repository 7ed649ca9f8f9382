buf_range: input range of the enabled buffer, DC sweep about VREF into the read bus

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vin in_src vref 0
rin in_src vin 100
ven en 0 {vdd}
vrd rd 0 {vdd}
ib vdd ib 2u
rb vdd ib 10meg

xbuf vin out en rd ib vdd 0 outbuf
cbus out 0 1p
* leakage path of the bus, so that OUT has a DC level
rbus out 0 1g

.option method=gear reltol=1e-4
.control
dc vin -0.3 0.3 5m
let error = v(out) - v(vin)
* offset at VREF, then the worst departure from it over VREF +/-0.25 V
meas dc offset_v find error at=0
let departure = abs(error - offset_v)
meas dc worst_v max departure from=-0.25 to=0.25
meas dc low_v find departure at=-0.2
meas dc high_v find departure at=0.2
let worst = worst_v * 1e3
let low = low_v * 1e3
let high = high_v * 1e3
let off = offset_v * 1e3
echo "range_error_mv = $&worst"
echo "error_at_minus_200mv = $&low"
echo "error_at_plus_200mv = $&high"
echo "offset_mv = $&off"
.endc
.end
