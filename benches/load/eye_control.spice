* AC COUPLING AND NOISE INPUT
ccoupp srcp inb_ac 100n
ccoupn srcn inn_b 100n
vnoise inb_ac inb dc 0 ac 1

.control
save v.xrig.xlaser.vlaser#branch padp padn xrig.xdut.tail xrig.xdut.gatep xrig.xdut.gaten
tran 5p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
wrdata eye.dat i(v.xrig.xlaser.vlaser) v(padp,padn) v(xrig.xdut.tail)

.endc

.include input_noise.spice
