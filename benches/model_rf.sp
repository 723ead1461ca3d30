model_rf: LNA gain and noise into the mixer, and the IF load, the model's RF block run
.include $ROOT/spice/iq_mixer.sp

* SUPPLY AND BIAS
Vvcc vcc 0 {vdd}
Iref vcc iref 100u
Xbias iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* SOURCE
* The source resistors are noiseless and the 290 K source noise is put back
* in the figure, so it follows the standard definition at every corner
* temperature. The 10 Mohm pair only holds the floating source at 0 V DC.
Vin sp sn dc 0 ac 1
Rsp sp rfp 50 noisy=0
Rsn sn rfn 50 noisy=0
Rgp sp 0 10meg noisy=0
Rgn sn 0 10meg noisy=0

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

* IF PROBE
* Off except in the IF load's own AC run.
Iifi ifin ifip dc 0 ac 0

* ngspice refuses .noise on KLU, so the deck selects the sparse solver.
.options sparse

.control
set num_threads=1

* LNA NOISE FIGURE
noise v(outp, outn) vin lin 1 30e9 30e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "lna_nf_db = $&nf"

* LNA GAIN INTO THE MIXER
* The source EMF is 1 V, so the available differential voltage is 0.5 V.
ac lin 1 30.1e9 30.1e9
let gain = db((v(xmix.basep) - v(xmix.basen))/0.5)
echo "lna_gain_db = $&gain"

* MIXER OUTPUT NOISE
* With no LO the quads sit balanced, so this is the IF noise of the loads,
* quads and tails at the operating point, not the switched noise.
noise v(ifip, ifin) vin lin 1 100e6 100e6
setplot noise2
let if_noise = onoise_spectrum^2
echo "if_noise_v2_per_hz = $&if_noise"

* IF LOAD
alter Iifi acmag = 1
ac lin 5 100e6 500e6
let zif = mag(v(ifip) - v(ifin))
let z100 = zif[0]
let z500 = zif[4]
echo "if_load_100_ohm = $&z100"
echo "if_load_500_ohm = $&z500"
.endc
.end
