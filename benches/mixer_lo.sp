mixer_lo: I/Q mixer gain against LO drive

.include $ROOT/spice/iq_mixer.sp

.param lo_emf=0.41        $ set for each level in the control block
.param rf=10m            $ about the LNA output for -40 dBm in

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
VRFP rfsp 0 sin(0 {rf/2} 30.1G)
VRFN rfsn 0 sin(0 {-rf/2} 30.1G)
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO SOURCES
* Each pin is driven like a hybrid output port, 50 ohm behind a 0.5 pF MIM
* with its bottom plate on the pin. The Q phases start three quarters of a
* cycle late, so they lead by 90 deg and every source starts at zero. The
* pins keep 75 to 82 % of the EMF, depending on the corner and the level, so
* the control block sets the EMF from a measured ratio.
VLIP lsip 0 sin(0 {lo_emf/2} 30G)
VLIN lsin 0 sin(0 {-lo_emf/2} 30G)
VLQP lsqp 0 sin(0 {lo_emf/2} 30G 25p)
VLQN lsqn 0 sin(0 {-lo_emf/2} 30G 25p)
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
save ifip ifin ifqp ifqn loip loin loqp loqn xmix.basep xmix.basen xmix.taili xmix.tailq xmix.xcore.emip xmix.xcore.emin xmix.xcore.emqp xmix.xcore.emqn
set vce_all = 0
set pin_ratio = 0.78

* Each level names the 30 GHz amplitude at the quad pins. A 0.6 ns run at
* the last ratio measures the pins' share of the EMF at this level, and the
* record is taken at the EMF that this share gives. The pins settle within
* 0.1 ns, and their share moves by about 1 % between 0.2 and 0.28 V, so the
* record lands within 0.2 % of the named level.
foreach level 0.2 0.28 0.32 0.4

  * CALIBRATION
  let emf = $level/$pin_ratio
  set emf_text = "$&emf"
  alterparam lo_emf = $emf_text
  reset
  tran 1p 0.6n 0 1p
  let vlo_i = v(loip) - v(loin)
  let vlo_q = v(loqp) - v(loqn)
  let cos_i = vlo_i*cos(2*pi*30e9*time)
  let sin_i = vlo_i*sin(2*pi*30e9*time)
  let cos_q = vlo_q*cos(2*pi*30e9*time)
  let sin_q = vlo_q*sin(2*pi*30e9*time)
  * Redirected, since every value the log shows under a name is a figure.
  meas tran cal_cos_i integ cos_i from=0.2n to=0.6n > /dev/null
  meas tran cal_sin_i integ sin_i from=0.2n to=0.6n > /dev/null
  meas tran cal_cos_q integ cos_q from=0.2n to=0.6n > /dev/null
  meas tran cal_sin_q integ sin_q from=0.2n to=0.6n > /dev/null
  let pin = (sqrt(cal_cos_i^2 + cal_sin_i^2) + sqrt(cal_cos_q^2 + cal_sin_q^2))/0.4n
  let ratio = pin/$emf_text
  set pin_ratio = "$&ratio"
  destroy all

  * RECORD RUN
  let emf = $level/$pin_ratio
  set emf_text = "$&emf"
  echo "level $level V at the pins: EMF $emf_text V"
  alterparam lo_emf = $emf_text
  reset
  tran 1p 23n 3n 1p

  * PEAK VCE
  let vce_quad_i = vecmax(max(max(v(ifip)-v(xmix.xcore.emip), v(ifin)-v(xmix.xcore.emip)), max(v(ifin)-v(xmix.xcore.emin), v(ifip)-v(xmix.xcore.emin))))
  let vce_quad_q = vecmax(max(max(v(ifqp)-v(xmix.xcore.emqp), v(ifqn)-v(xmix.xcore.emqp)), max(v(ifqn)-v(xmix.xcore.emqn), v(ifqp)-v(xmix.xcore.emqn))))
  let vce_gm = vecmax(max(max(v(xmix.xcore.emip)-v(xmix.taili), v(xmix.xcore.emin)-v(xmix.taili)), max(v(xmix.xcore.emqp)-v(xmix.tailq), v(xmix.xcore.emqn)-v(xmix.tailq))))
  let vce_run = max(max(vce_quad_i, vce_quad_q), max(vce_gm, $vce_all))
  set vce_all = "$&vce_run"

  * RECORD
  * The post step measures both pin pairs again over the record and refuses
  * a level that missed its name.
  let vif_i = v(ifip) - v(ifin)
  let vif_q = v(ifqp) - v(ifqn)
  let vlo_i = v(loip) - v(loin)
  let vlo_q = v(loqp) - v(loqn)
  let vrf = v(xmix.basep) - v(xmix.basen)
  wrdata mixer_lo_$level vif_i vif_q vlo_i vlo_q vrf
  destroy all
end

* FIGURES
echo "vce_peak_v = $vce_all"
.endc

.end
