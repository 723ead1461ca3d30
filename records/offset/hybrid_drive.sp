hybrid_drive: both hybrids, the LNA and the mixer cores, the hybrid inputs driven by ideal sources
.include $ROOT/spice/iq_mixer.sp

.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm
.param rf_freq=30.5e9                         $ 500 MHz IF

* SUPPLIES AND REFERENCE
VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* BUFFER OUTPUTS
* Each output is replayed from the LO path run of the corner, its DC level
* and harmonics 1 to 5, with phases of cosines at t = 0. The sources hold the
* hybrid inputs exactly, so the buffer's output impedance drops out, and
* buffer_harmonics scales harmonics 2 to 5.
.include $ROOT/build/offset/replay/buffer.inc
VBP0 bp0 0 {p_dc}
VBP1 bp1 bp0 sin(0 {p_h1} 30e9 0 0 {p_h1_ph+90})
VBP2 bp2 bp1 sin(0 {buffer_harmonics*p_h2} 60e9 0 0 {p_h2_ph+90})
VBP3 bp3 bp2 sin(0 {buffer_harmonics*p_h3} 90e9 0 0 {p_h3_ph+90})
VBP4 bp4 bp3 sin(0 {buffer_harmonics*p_h4} 120e9 0 0 {p_h4_ph+90})
VBP5 lobp bp4 sin(0 {buffer_harmonics*p_h5} 150e9 0 0 {p_h5_ph+90})
VBN0 bn0 0 {n_dc}
VBN1 bn1 bn0 sin(0 {n_h1} 30e9 0 0 {n_h1_ph+90})
VBN2 bn2 bn1 sin(0 {buffer_harmonics*n_h2} 60e9 0 0 {n_h2_ph+90})
VBN3 bn3 bn2 sin(0 {buffer_harmonics*n_h3} 90e9 0 0 {n_h3_ph+90})
VBN4 bn4 bn3 sin(0 {buffer_harmonics*n_h4} 120e9 0 0 {n_h4_ph+90})
VBN5 lobn bn4 sin(0 {buffer_harmonics*n_h5} 150e9 0 0 {n_h5_ph+90})

* HYBRIDS
XHYBA lobp loip loqp trim_a0 trim_a1 trim_a2 vddd 0 trd_hybrid
XHYBB lobn loin loqn trim_b0 trim_b1 trim_b2 vddd 0 trd_hybrid

* TRIM DRIVERS
* The codes come from --at, since a .param of the deck would hold them.
VTA0 ta0 0 {vddd*(code_a-2*floor(code_a/2))}
VTA1 ta1 0 {vddd*(floor(code_a/2)-2*floor(code_a/4))}
VTA2 ta2 0 {vddd*floor(code_a/4)}
VTB0 tb0 0 {vddd*(code_b-2*floor(code_b/2))}
VTB1 tb1 0 {vddd*(floor(code_b/2)-2*floor(code_b/4))}
VTB2 tb2 0 {vddd*floor(code_b/4)}
RTA0 ta0 trim_a0 1k
RTA1 ta1 trim_a1 1k
RTA2 ta2 trim_a2 1k
RTB0 tb0 trim_b0 1k
RTB1 tb1 trim_b1 1k
RTB2 tb2 trim_b2 1k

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
