saadrv eye: PRBS7 at 2.56 Gb/s, 200 mVpp at the pads, 6 mA modulation, 4 mA bias
.param modcode=5 biascode=2 eqcode=0
.csparam tstop=121n
.include load/board.spice
.include stim/prbs7_2g56.spice
xsource srcp srcn 0 prbs7_2g56
.include load/coupling.spice
.include load/eye_control.spice
.end
