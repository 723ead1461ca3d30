replay: mixer cores behind the LNA, the LO pins driven by ideal sources
.include $ROOT/spice/iq_mixer.sp

.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm
.param rf_freq=30.5e9                         $ 500 MHz IF

* SUPPLIES AND REFERENCE
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* RF PATH
VRFP rfsp 0 sin(0 {rf_emf/2} {rf_freq})
VRFN rfsn 0 sin(0 {-rf_emf/2} {rf_freq})
RRFP rfsp rfp 50
RRFN rfsn rfn 50
XLNA rfp rfn rfop rfon vbase vcas vtail vcc 0 lna
XWRFP rfop 0 cparasitic c=8f
XWRFN rfon 0 cparasitic c=8f

* MIXER
XMIX rfop rfon loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

* The LO path run of the corner leaves its pin harmonics in numbers.inc.
.include $ROOT/build/offset/replay/numbers.inc
.include $ROOT/records/offset/lo_pins.inc

.control
set num_threads=1
save loip loin loqp loqn ifip ifin ifqp ifqn
tran 0.1p 5n 0 0.2p
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
wrdata replay_if.txt vif_i vif_q
wrdata replay_pins.txt v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
