bias_step: settling of the bias tree after a 5 % step of the reference, whole channel as load
.include $ROOT/spice/iq_mixer.sp
.include $ROOT/spice/nereid_rx.sp

.param code_a=4 code_b=4                      $ reset code on both hybrids

* SUPPLIES AND REFERENCE
* The reference holds 100 uA from the operating point on, so every HBT
* already carries current and self-heating cannot stall. The step comes 2 ns
* into the record to show a flat level before it. nereid/bias.py holds the
* same step time and record stop.
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Iref vcc iref pwl(0 100u 2n 100u 2.02n 105u)

* RF AND LO PINS
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50

* TRIM DRIVERS
Vta0 ta0 0 {vddd*(code_a-2*floor(code_a/2))}
Vta1 ta1 0 {vddd*(floor(code_a/2)-2*floor(code_a/4))}
Vta2 ta2 0 {vddd*floor(code_a/4)}
Vtb0 tb0 0 {vddd*(code_b-2*floor(code_b/2))}
Vtb1 tb1 0 {vddd*(floor(code_b/2)-2*floor(code_b/4))}
Vtb2 tb2 0 {vddd*floor(code_b/4)}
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
save iref xrx.vtail xrx.vtail_lo xrx.vquad xrx.vbase xrx.vcas xrx.vbase_lo xrx.vcas_lo
* A 10 ps step reads the overshoot within 0.4 points and the settling within
* 6 ps of a 2 ps run at tt and ff_cold (checked on the tree before its iref
* capacitor, when the loop rang at 1.5 to 2.7 GHz). vquad is the slowest node,
* so 100 ns leaves its tail well inside the band.
tran 10p 100n 0 10p
wrdata bias_step.txt v(iref) v(xrx.vtail) v(xrx.vtail_lo) v(xrx.vquad) v(xrx.vbase) v(xrx.vcas) v(xrx.vbase_lo) v(xrx.vcas_lo)
.endc
.end
