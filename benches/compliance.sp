saadrv mod DAC compliance: 6 mA setting, output swept, where the current falls 1 % below its saturated line
.include ../spice/current_dac.spice
.include ../spice/bias_gen.spice
.include load/bondpad.spice
.include load/iref.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
xiref vdd iref 0 iref_source
xbias_gen iref nbias ndac ncasc vcasc vdd vdda 0 bias_gen

* code 5 with the always-on unit, 6 mA
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
* every group's output on the swept node, the spare off on vss as in the channel
xdac tail 0 tail tail tail b0 b1 b2 0 ndac ncasc vdd 0 current_dac
vtail tail 0 dc 0.8

.control
op
let value = v(vcasc)
set vcasc_v = $&value
let value = v(ncasc)
set ncasc_v = $&value

dc vtail 0.8 0.05 -0.005
let idac = -i(vtail)

* the saturated line through 0.8 V and 0.6 V carries the finite output resistance
let slope = (idac[0] - idac[40])/0.2
let deficit = (idac[0] + slope*(v(tail) - 0.8) - idac)/idac[0]
meas dc compliance_v find v(tail) when deficit=0.01 cross=1
let settled_ma = 1000*idac[0]
let rout_kohm = 0.001/slope
echo "settled_ma = $&settled_ma"
echo "rout_kohm = $&rout_kohm"
echo "vcasc_v = $vcasc_v"
echo "ncasc_v = $ncasc_v"
.endc
.end
