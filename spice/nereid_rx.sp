.subckt nereid_rx rfp rfn lop lon ifip ifin ifqp ifqn
+ trim_a0 trim_a1 trim_a2 trim_b0 trim_b1 trim_b2 iref vcc vddd gnd

* BIAS
Xbias iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc gnd bias_tree

* RF PATH
Xlna rfp rfn rfop rfon vbase vcas vtail vcc gnd lna
XWrfp rfop gnd cparasitic c=8f                   $ 30 um route to the transconductor bases
XWrfn rfon gnd cparasitic c=8f                   $ 30 um route, same length

* LO PATH
Xlobuf lop lon lobp lobn vbase_lo vcas_lo vtail_lo vcc gnd lo_buffer
XWlobp lobp gnd cparasitic c=5f                  $ 20 um buffer-to-hybrid route
XWlobn lobn gnd cparasitic c=5f                  $ 20 um route, same length

* Hybrid A sits on LO+ and gives 0 and 90 deg, hybrid B on LO- gives 180 and 270 deg.
Xhyba lobp loip loqp trim_a0 trim_a1 trim_a2 vddd gnd trd_hybrid
Xhybb lobn loin loqn trim_b0 trim_b1 trim_b2 vddd gnd trd_hybrid

* MIXERS
Xmix rfop rfon loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc gnd iq_mixer
.ends nereid_rx
