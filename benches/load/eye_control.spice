* NOISE INPUT
* The deck brings the data to inb_ac and inn_b, through its own coupling capacitors.
vnoise inb_ac inb dc 0 ac 1

.control
save v.xrig.xlaser.vlaser#branch padp padn xrig.xdut.tail xrig.xdut.gatep xrig.xdut.gaten xrig.vdd xrig.vdda xrig.vss
tran 5p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
* The mod DAC sits on the on-chip vss, which the VSS wire bounces by tens of mV at 8 mA, so
* the tail is written against it.
wrdata eye.dat i(v.xrig.xlaser.vlaser) v(padp,padn) v(xrig.xdut.tail,xrig.vss)

* on-chip supply ripple while data runs
let vdd_chip = v(xrig.vdd) - v(xrig.vss)
let vdda_chip = v(xrig.vdda) - v(xrig.vss)
meas tran vdd_pp pp vdd_chip from=20n
meas tran vdda_pp pp vdda_chip from=20n
let vdd_ripple_mv = 1000*vdd_pp
let vdda_ripple_mv = 1000*vdda_pp
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "vdda_ripple_mv = $&vdda_ripple_mv"

.endc

.include input_noise.spice
