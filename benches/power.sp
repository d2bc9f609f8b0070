saadrv power: PRBS7 at 2.56 Gb/s, 8 mA modulation, 4 mA bias, supply power averaged over one pattern
.param modcode=7 biascode=2 eqcode=0
.include load/board.spice
.include stim/prbs7_2g56.spice
xsource srcp srcn 0 prbs7_2g56
ccoupp srcp inb 100n
ccoupn srcn inn_b 100n

.control
save vdd#branch vdda#branch vddb vddab
tran 5p 69.7n 0 10p
meas tran ivdd avg i(vdd) from=20n to=69.6n
meas tran ivdda avg i(vdda) from=20n to=69.6n
let vdd_mw = -1000*ivdd*v(vddb)[0]
let vdda_mw = -1000*ivdda*v(vddab)[0]
echo "vdd_mw = $&vdd_mw"
echo "vdda_mw = $&vdda_mw"
.endc
.end
