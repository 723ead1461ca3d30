ampm: I and Q mixer cores with the Q LO level set apart from the I level
.include $ROOT/spice/iq_mixer.sp

.param lo=0.29
.param split_db=0      $ Q level over I level at the EMF
.param lo_emf={lo*1.17}   $ the pins keep 76 to 82 % of the EMF, so the level is measured there
.param rf=10m             $ about the LNA output for -40 dBm in
.param rf_freq=30.5e9     $ 500 MHz IF, two cycles after 1 ns of settling

* SUPPLY AND BIAS
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* MIXER
XMIX rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

* RF SOURCE
* 50 ohm a side stands in for the LNA output tank at resonance.
VRFP rfsp 0 sin(0 {rf/2} {rf_freq})
VRFN rfsn 0 sin(0 {-rf/2} {rf_freq})
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO SOURCES
* Each pin is driven like a hybrid output port, 50 ohm behind a 0.5 pF MIM
* with its bottom plate on the pin. The Q phases start three quarters of a
* cycle late, so they lead by 90 deg and every source starts at zero.
VLIP lsip 0 sin(0 {lo_emf/2} 30G)
VLIN lsin 0 sin(0 {-lo_emf/2} 30G)
VLQP lsqp 0 sin(0 {lo_emf/2*pwr(10, split_db/20)} 30G 25p)
VLQN lsqn 0 sin(0 {-lo_emf/2*pwr(10, split_db/20)} 30G 25p)
RLIP lsip lcip 50
RLIN lsin lcin 50
RLQP lsqp lcqp 50
RLQN lsqn lcqn 50
XCLIP lcip loip cap_cmim w=18.2u l=18.2u
XCLIN lcin loin cap_cmim w=18.2u l=18.2u
XCLQP lcqp loqp cap_cmim w=18.2u l=18.2u
XCLQN lcqn loqn cap_cmim w=18.2u l=18.2u
XCBIP loip 0 cparasitic c=4.8f
XCBIN loin 0 cparasitic c=4.8f
XCBQP loqp 0 cparasitic c=4.8f
XCBQN loqn 0 cparasitic c=4.8f

.control
set num_threads=1
save ifip ifin ifqp ifqn loip loin loqp loqn xmix.basep xmix.basen
tran 0.1p 5n 0 0.2p
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
let vlo_i = v(loip) - v(loin)
let vlo_q = v(loqp) - v(loqn)
let vrf = v(xmix.basep) - v(xmix.basen)
wrdata ampm.txt vif_i vif_q vlo_i vlo_q vrf
.endc

.end
