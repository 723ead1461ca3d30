split_rf: I and Q cores on RF bases of their own, each behind its own LNA, the LO pins driven by ideal sources

.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm
.param rf_freq=30.5e9                         $ 500 MHz IF

* SUPPLIES AND REFERENCE
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* RF PATHS
* Two alike sources and LNAs, so the cores share no RF node.
VRFIP rfsip 0 sin(0 {rf_emf/2} {rf_freq})
VRFIN rfsin 0 sin(0 {-rf_emf/2} {rf_freq})
RRFIP rfsip rfip 50
RRFIN rfsin rfin 50
XLNAI rfip rfin rfoip rfoin vbase vcas vtail vcc 0 lna
XWRFIP rfoip 0 cparasitic c=8f
XWRFIN rfoin 0 cparasitic c=8f
VRFQP rfsqp 0 sin(0 {rf_emf/2} {rf_freq})
VRFQN rfsqn 0 sin(0 {-rf_emf/2} {rf_freq})
RRFQP rfsqp rfqp 50
RRFQN rfsqn rfqn 50
XLNAQ rfqp rfqn rfoqp rfoqn vbase vcas vtail vcc 0 lna
XWRFQP rfoqp 0 cparasitic c=8f
XWRFQN rfoqn 0 cparasitic c=8f

* MIXER
* iq_mixer with the RF coupling and base bias repeated for each core.
XCORE ifip ifin ifqp ifqn loip loin loqp loqn baseip basein baseqp baseqn taili tailq vcc 0 iq_mixer_core
XCRFIP baseip rfoip cap_cmim w=14u l=14u
XCRFIN basein rfoin cap_cmim w=14u l=14u
XCRFQP baseqp rfoqp cap_cmim w=14u l=14u
XCRFQN baseqn rfoqn cap_cmim w=14u l=14u
XCBIP rfoip 0 cparasitic c=3.3f
XCBIN rfoin 0 cparasitic c=3.3f
XCBQP rfoqp 0 cparasitic c=3.3f
XCBQN rfoqn 0 cparasitic c=3.3f
XRBIP vbase baseip 0 rppd w=1u l=11.4u b=0
XRBIN vbase basein 0 rppd w=1u l=11.4u b=0
XRBQP vbase baseqp 0 rppd w=1u l=11.4u b=0
XRBQN vbase baseqn 0 rppd w=1u l=11.4u b=0

XRQIP vquad loip 0 rppd w=1u l=7.5u b=0
XRQIN vquad loin 0 rppd w=1u l=7.5u b=0
XRQQP vquad loqp 0 rppd w=1u l=7.5u b=0
XRQQN vquad loqn 0 rppd w=1u l=7.5u b=0
XCRIP loip 0 cparasitic c=5f
XCRIN loin 0 cparasitic c=5f
XCRQP loqp 0 cparasitic c=5f
XCRQN loqn 0 cparasitic c=5f

XQTI_1 taili vtail emti 0 npn13G2 Nx=1
XQTI_2 taili vtail emti 0 npn13G2 Nx=1
XQTI_3 taili vtail emti 0 npn13G2 Nx=1
XQTI_4 taili vtail emti 0 npn13G2 Nx=1
XQTI_5 taili vtail emti 0 npn13G2 Nx=1
XQTI_6 taili vtail emti 0 npn13G2 Nx=1
XQTI_7 taili vtail emti 0 npn13G2 Nx=1
XQTI_8 taili vtail emti 0 npn13G2 Nx=1
XQTI_9 taili vtail emti 0 npn13G2 Nx=1
XQTI_10 taili vtail emti 0 npn13G2 Nx=1
XRTI emti 0 0 rppd w=12u l=2.27u b=0
XQTQ_1 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_2 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_3 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_4 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_5 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_6 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_7 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_8 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_9 tailq vtail emtq 0 npn13G2 Nx=1
XQTQ_10 tailq vtail emtq 0 npn13G2 Nx=1
XRTQ emtq 0 0 rppd w=12u l=2.27u b=0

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
