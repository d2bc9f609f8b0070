saadrv eye at 5.12 Gb/s: PRBS7, 200 mVpp at the pads, 6 mA modulation, 4 mA bias
.param modcode=5 biascode=2 eqcode=0
.csparam tstop=71n
.include load/board.spice
.include stim/prbs7_5g12.spice
xsource srcp srcn 0 prbs7_5g12
.include load/coupling.spice
.include load/eye_control.spice
.end
