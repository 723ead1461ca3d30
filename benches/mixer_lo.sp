mixer_lo: I/Q mixer gain against LO drive

.include $ROOT/spice/iq_mixer.sp

.param lo=0.32
.param lo_emf={lo*1.17}   $ the pin load takes about 15% of the EMF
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
* cycle late, so they lead by 90 deg and every source starts at zero.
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

foreach level 0.2 0.28 0.32 0.4
  alterparam lo=$level
  reset
  tran 1p 23n 3n 1p

  * PEAK VCE
  let vce_quad_i = vecmax(max(max(v(ifip)-v(xmix.xcore.emip), v(ifin)-v(xmix.xcore.emip)), max(v(ifin)-v(xmix.xcore.emin), v(ifip)-v(xmix.xcore.emin))))
  let vce_quad_q = vecmax(max(max(v(ifqp)-v(xmix.xcore.emqp), v(ifqn)-v(xmix.xcore.emqp)), max(v(ifqn)-v(xmix.xcore.emqn), v(ifqp)-v(xmix.xcore.emqn))))
  let vce_gm = vecmax(max(max(v(xmix.xcore.emip)-v(xmix.taili), v(xmix.xcore.emin)-v(xmix.taili)), max(v(xmix.xcore.emqp)-v(xmix.tailq), v(xmix.xcore.emqn)-v(xmix.tailq))))
  let vce_run = max(max(vce_quad_i, vce_quad_q), max(vce_gm, $vce_all))
  set vce_all = "$&vce_run"

  * RECORD
  * The post script takes the 30 GHz amplitude at the quad bases, so the
  * slope is against the measured LO level and not the nominal one.
  let vif_i = v(ifip) - v(ifin)
  let vif_q = v(ifqp) - v(ifqn)
  let vlo = v(loip) - v(loin)
  let vrf = v(xmix.basep) - v(xmix.basen)
  wrdata mixer_lo_$level vif_i vif_q vlo vrf
  destroy all
end

* FIGURES
echo "vce_peak_v = $vce_all"
.endc

.end
