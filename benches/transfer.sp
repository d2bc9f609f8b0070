saadrv transfer: settled laser current and OUT cascode margin at all 64 MOD and BIAS codes, +/-100 mV DC at the pads
.param modcode=0 biascode=0 eqcode=0
.include load/board.spice

* DC-COUPLED SOURCE, 50 OHM PER SIDE
vsp srcp 0 dc 1.25
rsp srcp inb 50
vsn srcn 0 dc 1.25
rsn srcn inn_b 50

* CASCODE PROBE
* Extraction renumbers the drawn fingers, so the OUT cascode's operating point is read from a
* copy set to its terminal voltages from the op with the input high. The copy stands apart
* from the channel and settles in the next op, the one with the input low.
vprobed probed 0 0
vprobeg probeg 0 0
vprobes probes 0 0
xprobe probed probeg probes 0 sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8

.control
save v.xrig.xlaser.vlaser#branch padp padn vddb xrig.xdut.vcm xrig.out xrig.xdut.vcasc xrig.xdut.ibias xrig.vss
op
let value = v(vddb)
set supply = $&value
let value = v(xrig.xdut.vcm)
set vcm = $&value

* SOURCE EMF
* One trial of 100 mV a side, then the EMF that puts 100 mV differential at the pads
let value = $vcm + 0.1
alter vsp dc = $&value
let value = $vcm - 0.1
alter vsn dc = $&value
op
let value = $vcm + 0.01/v(padp,padn)
set emf_high = $&value
let value = $vcm - 0.01/v(padp,padn)
set emf_low = $&value

* SETTINGS
* A failed op leaves an empty plot behind, and a let that fails keeps any older vector of its
* name. The run stops at a failed op with a transfer_failed line, and each value has its own vector.
foreach mod 0 1 2 3 4 5 6 7
  foreach bias 0 1 2 3 4 5 6 7
    foreach bit 0 1 2
      let value = $supply*(floor($mod/2^$bit) - 2*floor($mod/2^($bit + 1)))
      alter vmod$bit dc = $&value
      let value = $supply*(floor($bias/2^$bit) - 2*floor($bias/2^($bit + 1)))
      alter vbias$bit dc = $&value
    end

    alter vsp dc = $emf_high
    alter vsn dc = $emf_low
    op
    if length(v(padp)) = 1
      let high = i(v.xrig.xlaser.vlaser)
      set high = $&high
      let value = v(xrig.out) - v(xrig.vss)
      alter vprobed dc = $&value
      let value = v(xrig.xdut.vcasc) - v(xrig.vss)
      alter vprobeg dc = $&value
      let value = v(xrig.xdut.ibias) - v(xrig.vss)
      alter vprobes dc = $&value
      let pad_mv = 1000*v(padp,padn)
      set pad_mv = $&pad_mv
    else
      echo "transfer_failed $mod $bias input high"
      quit 1
    end

    alter vsp dc = $emf_low
    alter vsn dc = $emf_high
    op
    if length(v(padp)) = 1
      let low = i(v.xrig.xlaser.vlaser)
      let vds = @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vds]
      set vds = $&vds
      let vdsat = @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      set vdsat = $&vdsat
      echo "transfer_setting $mod $bias $high $&low $vds $vdsat"
    else
      echo "transfer_failed $mod $bias input low"
      quit 1
    end
  end
end
echo "pad_mv = $pad_mv"
.endc
.end
