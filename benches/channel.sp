nereid-mix channel transient, RF 30.1 GHz and LO 30 GHz to 100 MHz I and Q
.include $ROOT/spice/iq_mixer.sp
.include $ROOT/spice/nereid_rx.sp

.param code_a=4 code_b=4                      $ reset code on both hybrids
.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm, peak differential EMF
.param lo_emf=0.8944                          $ 0 dBm available from 100 ohm
.param trim_edge=50p                          $ bit driver edge

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Iref vcc iref 100u

* RF SOURCE
Vrfp rfsp 0 sin(0 {rf_emf/2} 30.1e9)
Vrfn rfsn 0 sin(0 {-rf_emf/2} 30.1e9)
Rrfp rfsp rfp 50
Rrfn rfsn rfn 50

* LO SOURCE
Vlop losp 0 sin(0 {lo_emf/2} 30e9)
Vlon losn 0 sin(0 {-lo_emf/2} 30e9)
Rlop losp lop 50
Rlon losn lon 50

* TRIM DRIVERS
* Each bit rises from 0 to its level after 100 ps through 1 kohm, so the
* banks settle well inside the 3 ns before the record.
Vta0 ta0 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*(code_a-2*floor(code_a/2))})
Vta1 ta1 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*(floor(code_a/2)-2*floor(code_a/4))})
Vta2 ta2 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*floor(code_a/4)})
Vtb0 tb0 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*(code_b-2*floor(code_b/2))})
Vtb1 tb1 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*(floor(code_b/2)-2*floor(code_b/4))})
Vtb2 tb2 0 pwl(0 0 100p 0 {100p+trim_edge} {vddd*floor(code_b/4)})
Rta0 ta0 trim_a0 1k
Rta1 ta1 trim_a1 1k
Rta2 ta2 trim_a2 1k
Rtb0 tb0 trim_b0 1k
Rtb1 tb1 trim_b1 1k
Rtb2 tb2 trim_b2 1k

* CHANNEL
Xrx rfp rfn lop lon ifip ifin ifqp ifqn trim_a0 trim_a1 trim_a2 trim_b0 trim_b1 trim_b2
+ iref vcc vddd 0 nereid_rx

* IF LOADS
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p

.control
set num_threads=1
save ifip ifin ifqp ifqn vcc vddd vvcc#branch vvddd#branch
tran 0.5p 23n 0 1p

* supply power averaged over the record, so a dead operating point shows
let supply = -1e3*(v(vcc)*vvcc#branch + v(vddd)*vvddd#branch)
meas tran power_avg avg supply from=3n to=23n
echo "power_mw = $&power_avg"

let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata channel_if.txt ifi ifq
.endc
.end
