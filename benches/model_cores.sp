model_cores: the mixer cores behind the LNA with their LO pins replayed from the LO drive run, the model's cores block run
.include $ROOT/spice/iq_mixer.sp

.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm, peak differential EMF
.param rf_freq=30.5e9                         $ 500 MHz IF, two cycles after 1 ns of settling

* SUPPLY AND REFERENCE
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* RF PATH
* The LNA drives the transconductor bases, as in the channel. Both cores share
* them, and part of the LO quadrature error couples between the cores there.
VRFP rfsp 0 sin(0 {rf_emf/2} {rf_freq})
VRFN rfsn 0 sin(0 {-rf_emf/2} {rf_freq})
RRFP rfsp rfp 50
RRFN rfsn rfn 50
XLNA rfp rfn rfop rfon vbase vcas vtail vcc 0 lna
XWRFP rfop 0 cparasitic c=8f                  $ 30 um route to the transconductor bases
XWRFN rfon 0 cparasitic c=8f                  $ same length

* MIXER
XMIX rfop rfon loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

* LO PINS
* Each pin is held at its DC level and first five harmonics from the LO drive
* run, written into pins.inc beside the deck, so the hybrid ports' impedance
* drops out beyond the waveform it sets. Phases are those of cosines at t = 0.
.include pins.inc
VIP0 ip1 0 {ip_dc}
VIP1 ip2 ip1 sin(0 {ip_1} 30e9 0 0 {ip_1_ph+90})
VIP2 ip3 ip2 sin(0 {ip_2} 60e9 0 0 {ip_2_ph+90})
VIP3 ip4 ip3 sin(0 {ip_3} 90e9 0 0 {ip_3_ph+90})
VIP4 ip5 ip4 sin(0 {ip_4} 120e9 0 0 {ip_4_ph+90})
VIP5 loip ip5 sin(0 {ip_5} 150e9 0 0 {ip_5_ph+90})
VIN0 in1 0 {in_dc}
VIN1 in2 in1 sin(0 {in_1} 30e9 0 0 {in_1_ph+90})
VIN2 in3 in2 sin(0 {in_2} 60e9 0 0 {in_2_ph+90})
VIN3 in4 in3 sin(0 {in_3} 90e9 0 0 {in_3_ph+90})
VIN4 in5 in4 sin(0 {in_4} 120e9 0 0 {in_4_ph+90})
VIN5 loin in5 sin(0 {in_5} 150e9 0 0 {in_5_ph+90})
VQP0 qp1 0 {qp_dc}
VQP1 qp2 qp1 sin(0 {qp_1} 30e9 0 0 {qp_1_ph+90})
VQP2 qp3 qp2 sin(0 {qp_2} 60e9 0 0 {qp_2_ph+90})
VQP3 qp4 qp3 sin(0 {qp_3} 90e9 0 0 {qp_3_ph+90})
VQP4 qp5 qp4 sin(0 {qp_4} 120e9 0 0 {qp_4_ph+90})
VQP5 loqp qp5 sin(0 {qp_5} 150e9 0 0 {qp_5_ph+90})
VQN0 qn1 0 {qn_dc}
VQN1 qn2 qn1 sin(0 {qn_1} 30e9 0 0 {qn_1_ph+90})
VQN2 qn3 qn2 sin(0 {qn_2} 60e9 0 0 {qn_2_ph+90})
VQN3 qn4 qn3 sin(0 {qn_3} 90e9 0 0 {qn_3_ph+90})
VQN4 qn5 qn4 sin(0 {qn_4} 120e9 0 0 {qn_4_ph+90})
VQN5 loqn qn5 sin(0 {qn_5} 150e9 0 0 {qn_5_ph+90})

.control
set num_threads=1
save loip loin loqp loqn ifip ifin ifqp ifqn rfsp rfsn
* The channel bench's largest step, so the block and the held run share its
* small time-step error.
tran 0.1p 5n 0 0.4p
let vlo_i = v(loip) - v(loin)
let vlo_q = v(loqp) - v(loqn)
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
let vrf = v(rfsp) - v(rfsn)
wrdata model_cores.txt vlo_i vlo_q vif_i vif_q vrf
.endc
.end
