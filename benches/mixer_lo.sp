mixer_lo: I/Q mixer gain against LO drive

.include $ROOT/spice/iq_mixer.sp

.param lo=0.32
.param lo_emf={lo*1.17}   $ the pin load takes about 15% of the EMF
.param rf=10m            $ about the LNA output for -40 dBm in

* SUPPLY AND BIAS
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vcc 0 bias_tree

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
XCLIP loip lcip cap_cmim w=18.2u l=18.2u
XCLIN loin lcin cap_cmim w=18.2u l=18.2u
XCLQP loqp lcqp cap_cmim w=18.2u l=18.2u
XCLQN loqn lcqn cap_cmim w=18.2u l=18.2u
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

  * BINS OVER TWO WHOLE IF CYCLES
  * The slope is taken against the measured 30 GHz amplitude at the quad
  * bases, not the nominal level.
  linearize ifip ifin ifqp ifqn loip loin xmix.basep xmix.basen
  let n = length(time) - 2
  let t = time[0,n]
  let w_if = 2*pi*100e6*t
  let w_lo = 2*pi*30e9*t
  let w_rf = 2*pi*30.1e9*t
  let vif_i = v(ifip)[0,n] - v(ifin)[0,n]
  let vif_q = v(ifqp)[0,n] - v(ifqn)[0,n]
  let vlo = v(loip)[0,n] - v(loin)[0,n]
  let vrf = v(xmix.basep)[0,n] - v(xmix.basen)[0,n]
  let a_i = 2*sqrt(mean(vif_i*cos(w_if))^2 + mean(vif_i*sin(w_if))^2)
  let a_q = 2*sqrt(mean(vif_q*cos(w_if))^2 + mean(vif_q*sin(w_if))^2)
  let a_lo = 2*sqrt(mean(vlo*cos(w_lo))^2 + mean(vlo*sin(w_lo))^2)
  let a_rf = 2*sqrt(mean(vrf*cos(w_rf))^2 + mean(vrf*sin(w_rf))^2)
  let g_i = 20*log10(a_i/a_rf)
  let g_q = 20*log10(a_q/a_rf)
  set gain_i_$level = "$&g_i"
  set gain_q_$level = "$&g_q"
  set lo_pin_$level = "$&a_lo"
  destroy all
end

* FIGURES
let slope = ($gain_i_0.28 - $gain_i_0.2)/(20*log10($lo_pin_0.28/$lo_pin_0.2))
echo "gain_i_lo020_db = $gain_i_0.2"
echo "gain_i_lo032_db = $gain_i_0.32"
echo "gain_i_lo040_db = $gain_i_0.4"
echo "gain_q_lo032_db = $gain_q_0.32"
echo "lo_pin_lo020_v = $lo_pin_0.2"
echo "lo_slope_db_per_db = $&slope"
echo "vce_peak_v = $vce_all"
.endc

.end
