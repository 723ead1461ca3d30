model_lo: LO buffer into both hybrids with the mixer cores as their load, the model's LO drive block run
.include $ROOT/spice/iq_mixer.sp

.param code_a=4 code_b=4                      $ reset code on both hybrids
.param lo_emf=0.8944                          $ 0 dBm available from 100 ohm

* SUPPLIES AND REFERENCE
VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* LO PATH
VLOP losp 0 sin(0 {lo_emf/2} 30e9)
VLON losn 0 sin(0 {-lo_emf/2} 30e9)
RLOP losp lop 50
RLON losn lon 50
XBUF lop lon lobp lobn vbase_lo vcas_lo vtail_lo vcc 0 lo_buffer
XWLOBP lobp 0 cparasitic c=5f                 $ 20 um buffer-to-hybrid route
XWLOBN lobn 0 cparasitic c=5f                 $ same length
XHYBA lobp loip loqp trim_a0 trim_a1 trim_a2 vddd 0 trd_hybrid
XHYBB lobn loin loqn trim_b0 trim_b1 trim_b2 vddd 0 trd_hybrid

* TRIM DRIVERS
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

* MIXER LOAD
* No RF. 50 ohm a side stands in for the LNA output tank at resonance.
XMIX rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
RRFP rfp 0 50
RRFN rfn 0 50
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

.control
set num_threads=1
save lobp lobn loip loin loqp loqn
* 30 LO cycles after 1 ns. The pins' DC creeps by under 1 mV more up to 5 ns.
tran 0.1p 2n 0 0.4p
wrdata model_lo.txt v(lobp) v(lobn) v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
