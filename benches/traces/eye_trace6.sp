saadrv eye through the 6 dB trace: PRBS7 at 2.56 Gb/s, 200 mVpp into the trace, EQ code 2, 6 mA modulation, 4 mA bias
.param modcode=5 biascode=2 eqcode=2
.csparam tstop=123n
.include ../load/board.spice
.include ../load/trace.spice
.include ../stim/prbs7_2g56.spice
xsource tracep tracen 0 prbs7_2g56

* The coupling capacitors sit at the source end. Between the trace's last inductor and the bond
* wire, they stalled the transient at ss (timestep too small at the first data edge).
ccoupp tracep coupp 100n
ccoupn tracen coupn 100n
xtrace coupp coupn inb_ac inn_b 0 trace_6db
.include ../load/eye_control.spice
.end
