saadrv LA noise: input-referred to the pads, 10 MHz to 3 GHz
.param modcode=5 biascode=2 eqcode=0
.include load/board.spice
.include load/ac_source.spice

.include load/input_noise.spice
.end
