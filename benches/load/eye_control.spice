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

* input-referred noise at the pads, 10 MHz to 3 GHz (inoise_total is already rms)
* the noise analysis stores nothing under a save list, so the list is cleared first
save all
noise v(xrig.xdut.gatep,xrig.xdut.gaten) vnoise dec 20 10meg 3g
ac lin 1 100meg 100meg
let vn_in = 1000*noise2.inoise_total*mag(v(padp,padn))
echo "vn_in_mv = $&vn_in"
.endc
