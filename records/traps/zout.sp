zout: impedance at the LO buffer outputs and the hybrids' harmonic transfer
.include $ROOT/spice/iq_mixer.sp

* SUPPLIES AND BIAS
VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* BUFFER, LO PINS AT REST
* A differential current into the outputs reads the node impedance that the
* pair's harmonic currents see, with both hybrids and the mixer as loads.
RLOP lop 0 50
RLON lon 0 50
XBUF lop lon lobp lobn vbase_lo vcas_lo vtail_lo vcc 0 lo_buffer
XWLOBP lobp 0 cparasitic c=5f
XWLOBN lobn 0 cparasitic c=5f
IINJP 0 lobp dc 0 ac 1
IINJN 0 lobn dc 0 ac 1 180

* HYBRIDS AT CODE 4
VTA2 ta2 0 {vddd}
RTA0 0 trim0 1k
RTA1 0 trim1 1k
RTA2 ta2 trim2 1k
XHYBA lobp loip loqp trim0 trim1 trim2 vddd 0 trd_hybrid
XHYBB lobn loin loqn trim0 trim1 trim2 vddd 0 trd_hybrid

* MIXER
XMIX rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
RRFP rfp 0 50
RRFN rfn 0 50
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

.control
set num_threads=1
op
foreach harmonic 1 2 3 4 5
  let f = $harmonic*30e9
  ac lin 1 $&f $&f
  let z = mag(v(lobp) - v(lobn))/2
  let to_i = mag((v(loip) - v(loin))/(v(lobp) - v(lobn)))
  let to_q = mag((v(loqp) - v(loqn))/(v(lobp) - v(lobn)))
  echo "zout_h$harmonic = $&z"
  echo "to_i_h$harmonic = $&to_i"
  echo "to_q_h$harmonic = $&to_q"
  destroy all
end
.endc
.end
