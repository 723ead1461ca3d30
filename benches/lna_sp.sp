lna differential S-parameters at 100 ohm with the iq_mixer load
.include $ROOT/spice/iq_mixer.sp

* SUPPLY AND BIAS
Vvcc vcc 0 {vdd}
Iref vcc iref 100u
Xbias iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* PORTS
* Four single-ended 50 ohm ports are combined into the differential
* two-port below, Sdd = (Sii - Sij - Sji + Sjj)/2 for each pair of ports,
* which refers it to 100 ohm. The output ports reach the collectors through
* ideal DC blocks, as a VNA's bias tees would.
Vp1 rfp 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfn 0 dc 0 ac 0 portnum 2 z0 50
Vp3 tp 0 dc 0 ac 0 portnum 3 z0 50
Vp4 tn 0 dc 0 ac 0 portnum 4 z0 50
Cblkp outp tp 1u
Cblkn outn tn 1u

* LNA
Xlna rfp rfn outp outn vbase vcas vtail vcc 0 lna
XWrfp outp 0 cparasitic c=8f                   $ 30 um route to the mixer
XWrfn outn 0 cparasitic c=8f                   $ 30 um route to the mixer

* MIXER LOAD
* The hybrid terminates each LO pin in 50 ohm behind its own coupling cap,
* which keeps the quad bases at vquad.
Xmix outp outn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
XClip loip tip cap_cmim w=14u l=14u
XClin loin tin cap_cmim w=14u l=14u
XClqp loqp tqp cap_cmim w=14u l=14u
XClqn loqn tqn cap_cmim w=14u l=14u
XCPip tip 0 cparasitic c=3f
XCPin tin 0 cparasitic c=3f
XCPqp tqp 0 cparasitic c=3f
XCPqn tqn 0 cparasitic c=3f
XRtip tip 0 0 rppd w=4u l=0.5u b=0
XRtin tin 0 0 rppd w=4u l=0.5u b=0
XRtqp tqp 0 0 rppd w=4u l=0.5u b=0
XRtqn tqn 0 0 rppd w=4u l=0.5u b=0
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p

.control
set num_threads=1
sp lin 397 1e9 100e9

* differential two-port
let s11 = 0.5*(S_1_1 - S_1_2 - S_2_1 + S_2_2)
let s21 = 0.5*(S_3_1 - S_3_2 - S_4_1 + S_4_2)
let s12 = 0.5*(S_1_3 - S_1_4 - S_2_3 + S_2_4)
let s22 = 0.5*(S_3_3 - S_3_4 - S_4_3 + S_4_4)

* mu = (1 - |s11|^2) / (|s22 - delta conj(s11)| + |s12 s21|)
let delta = s11*s22 - s12*s21
let dre = real(delta)
let dim = imag(delta)
let are = real(s22) - (dre*real(s11) + dim*imag(s11))
let aim = imag(s22) - (dim*real(s11) - dre*imag(s11))
let mu = (1 - mag(s11)^2)/(sqrt(are^2 + aim^2) + mag(s12*s21))
let mu_least = vecmin(mu)

* 30 GHz is point 116 of the 0.25 GHz grid
let s11_30 = db(s11[116])
echo "s11_db = $&s11_30"
echo "mu_min = $&mu_least"
wrdata lna_s11_sweep s11

* gain into the mixer alone
* The output ports are lifted off and the input is driven differentially.
* The available differential voltage is then 1 V.
alter cblkp c = 1e-18
alter cblkn c = 1e-18
alter vp2 acmag = 1
alter vp2 acphase = 180
ac lin 1 30e9 30e9
let gain = db(v(xmix.basep) - v(xmix.basen))

echo "gain_db = $&gain"
.endc
.end
