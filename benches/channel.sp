nereid-mix channel transient, RF 30.1 GHz and LO 30 GHz to 100 MHz I and Q
.include $ROOT/spice/iq_mixer.sp
.include $ROOT/spice/nereid_rx.sp

.param code_a=4 code_b=4                      $ reset code on both hybrids
.param rf_emf=8.944e-3                        $ -40 dBm available from 100 ohm, peak differential EMF
.param lo_emf=0.8944                          $ 0 dBm available from 100 ohm
.param rf_freq=30.1e9                          $ 100 MHz IF

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Iref vcc iref 100u

* RF SOURCE
Vrfp rfsp 0 sin(0 {rf_emf/2} {rf_freq})
Vrfn rfsn 0 sin(0 {-rf_emf/2} {rf_freq})
Rrfp rfsp rfp 50
Rrfn rfsn rfn 50

* LO SOURCE
Vlop losp 0 sin(0 {lo_emf/2} 30e9)
Vlon losn 0 sin(0 {-lo_emf/2} 30e9)
Rlop losp lop 50
Rlon losn lon 50

* TRIM DRIVERS
* The bits are static levels through 1 kohm, as the trim register holds them,
* so the operating point already has the banks in their final state. A bit
* edge at the start left the switch nodes settling for 5 ns at ss_hot and
* moved the quadrature by 0.2 deg.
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
save ifip ifin ifqp ifqn vcc vddd vvcc#branch vvddd#branch
save xrx.xlna.c1p xrx.xlna.e1p xrx.xlna.c1n xrx.xlna.e1n
save xrx.xlobuf.casp xrx.xlobuf.casn xrx.xlobuf.tail xrx.xlobuf.basep xrx.xlobuf.basen
save xrx.lobp xrx.lobn
save xrx.xmix.xcore.emip xrx.xmix.xcore.emin xrx.xmix.xcore.emqp xrx.xmix.xcore.emqn
save xrx.xmix.taili xrx.xmix.tailq xrx.loip xrx.loin xrx.loqp xrx.loqn
save xrx.xlna.tail xrx.xlna.et1 xrx.xlna.et2 xrx.xmix.emti xrx.xmix.emtq xrx.vtail
save xrx.xlobuf.emt1 xrx.xlobuf.emt2 xrx.xlobuf.emt3 xrx.xlobuf.emt4
save @q.xrx.xlobuf.xqt1.qnpn13g2[ic] @q.xrx.xlobuf.xqt2.qnpn13g2[ic]
save @q.xrx.xlobuf.xqt3.qnpn13g2[ic] @q.xrx.xlobuf.xqt4.qnpn13g2[ic]
* 1 ns of settling, then a 20 ns record of two IF cycles. A 0.4 ps step reads
* the quadrature within 0.02 deg of 0.125 ps at tt and ss_hot for 0.7 of the
* CPU time of 0.2 ps, where 1 ps is 0.1 to 0.2 deg off. The trim search
* rewrites rf_freq, record_stop and this line for a short coarse run.
set record_stop = 21n
tran 0.1p $record_stop 0 0.4p

* PEAK VCE
* Devices whose base cannot sink current: LNA and buffer lower pairs,
* transconductors and quads. Cascodes sit on vcas and are left out.
let vce_lna_p_t = v(xrx.xlna.c1p) - v(xrx.xlna.e1p)
meas tran vce_lna_p max vce_lna_p_t from=1n to=$record_stop
let vce_lna_n_t = v(xrx.xlna.c1n) - v(xrx.xlna.e1n)
meas tran vce_lna_n max vce_lna_n_t from=1n to=$record_stop
let vce_buf_p_t = v(xrx.xlobuf.casp) - v(xrx.xlobuf.tail)
meas tran vce_buf_p max vce_buf_p_t from=1n to=$record_stop
let vce_buf_n_t = v(xrx.xlobuf.casn) - v(xrx.xlobuf.tail)
meas tran vce_buf_n max vce_buf_n_t from=1n to=$record_stop
let vce_gm_ip_t = v(xrx.xmix.xcore.emip) - v(xrx.xmix.taili)
meas tran vce_gm_ip max vce_gm_ip_t from=1n to=$record_stop
let vce_gm_in_t = v(xrx.xmix.xcore.emin) - v(xrx.xmix.taili)
meas tran vce_gm_in max vce_gm_in_t from=1n to=$record_stop
let vce_gm_qp_t = v(xrx.xmix.xcore.emqp) - v(xrx.xmix.tailq)
meas tran vce_gm_qp max vce_gm_qp_t from=1n to=$record_stop
let vce_gm_qn_t = v(xrx.xmix.xcore.emqn) - v(xrx.xmix.tailq)
meas tran vce_gm_qn max vce_gm_qn_t from=1n to=$record_stop
let vce_quad_pp_i_t = v(ifip) - v(xrx.xmix.xcore.emip)
meas tran vce_quad_pp_i max vce_quad_pp_i_t from=1n to=$record_stop
let vce_quad_pn_i_t = v(ifip) - v(xrx.xmix.xcore.emin)
meas tran vce_quad_pn_i max vce_quad_pn_i_t from=1n to=$record_stop
let vce_quad_np_i_t = v(ifin) - v(xrx.xmix.xcore.emip)
meas tran vce_quad_np_i max vce_quad_np_i_t from=1n to=$record_stop
let vce_quad_nn_i_t = v(ifin) - v(xrx.xmix.xcore.emin)
meas tran vce_quad_nn_i max vce_quad_nn_i_t from=1n to=$record_stop
let vce_quad_pp_q_t = v(ifqp) - v(xrx.xmix.xcore.emqp)
meas tran vce_quad_pp_q max vce_quad_pp_q_t from=1n to=$record_stop
let vce_quad_pn_q_t = v(ifqp) - v(xrx.xmix.xcore.emqn)
meas tran vce_quad_pn_q max vce_quad_pn_q_t from=1n to=$record_stop
let vce_quad_np_q_t = v(ifqn) - v(xrx.xmix.xcore.emqp)
meas tran vce_quad_np_q max vce_quad_np_q_t from=1n to=$record_stop
let vce_quad_nn_q_t = v(ifqn) - v(xrx.xmix.xcore.emqn)
meas tran vce_quad_nn_q max vce_quad_nn_q_t from=1n to=$record_stop
let vce_peak = vce_lna_p
foreach device vce_lna_n vce_buf_p vce_buf_n vce_gm_ip vce_gm_in vce_gm_qp vce_gm_qn vce_quad_pp_i vce_quad_pn_i vce_quad_np_i vce_quad_nn_i vce_quad_pp_q vce_quad_pn_q vce_quad_np_q vce_quad_nn_q
  if $device > vce_peak
    let vce_peak = $device
  end
end
echo "vce_peak_v = $&vce_peak"

* FORWARD BASE-COLLECTOR VOLTAGE
* LO buffer pair and every quad, at the LO peak.
let vbc_buf_p_t = v(xrx.xlobuf.basep) - v(xrx.xlobuf.casn)
meas tran vbc_buf_p max vbc_buf_p_t from=1n to=$record_stop
let vbc_buf_n_t = v(xrx.xlobuf.basen) - v(xrx.xlobuf.casp)
meas tran vbc_buf_n max vbc_buf_n_t from=1n to=$record_stop
let vbc_quad_3_t = v(xrx.loip) - v(ifip)
meas tran vbc_quad_3 max vbc_quad_3_t from=1n to=$record_stop
let vbc_quad_4_t = v(xrx.loin) - v(ifin)
meas tran vbc_quad_4 max vbc_quad_4_t from=1n to=$record_stop
let vbc_quad_5_t = v(xrx.loip) - v(ifin)
meas tran vbc_quad_5 max vbc_quad_5_t from=1n to=$record_stop
let vbc_quad_6_t = v(xrx.loin) - v(ifip)
meas tran vbc_quad_6 max vbc_quad_6_t from=1n to=$record_stop
let vbc_quad_9_t = v(xrx.loqp) - v(ifqp)
meas tran vbc_quad_9 max vbc_quad_9_t from=1n to=$record_stop
let vbc_quad_10_t = v(xrx.loqn) - v(ifqn)
meas tran vbc_quad_10 max vbc_quad_10_t from=1n to=$record_stop
let vbc_quad_11_t = v(xrx.loqp) - v(ifqn)
meas tran vbc_quad_11 max vbc_quad_11_t from=1n to=$record_stop
let vbc_quad_12_t = v(xrx.loqn) - v(ifqp)
meas tran vbc_quad_12 max vbc_quad_12_t from=1n to=$record_stop
let vbc_buf = max(vbc_buf_p, vbc_buf_n)
let vbc_quad = vbc_quad_3
foreach device vbc_quad_4 vbc_quad_5 vbc_quad_6 vbc_quad_9 vbc_quad_10 vbc_quad_11 vbc_quad_12
  if $device > vbc_quad
    let vbc_quad = $device
  end
end
let vbc_max = max(vbc_buf, vbc_quad)
echo "vbc_buffer_v = $&vbc_buf"
echo "vbc_quad_v = $&vbc_quad"
echo "vbc_forward_v = $&vbc_max"

* LEAST TAIL VCE
* Every current source of the LNA, the LO buffer and both mixers, at the
* lowest point of the LO cycle.
let vce_tail_lna_1_t = v(xrx.xlna.tail) - v(xrx.xlna.et1)
meas tran vce_tail_lna_1 min vce_tail_lna_1_t from=1n to=$record_stop
let vce_tail_lna_2_t = v(xrx.xlna.tail) - v(xrx.xlna.et2)
meas tran vce_tail_lna_2 min vce_tail_lna_2_t from=1n to=$record_stop
let vce_tail_buf_1_t = v(xrx.xlobuf.tail) - v(xrx.xlobuf.emt1)
meas tran vce_tail_buf_1 min vce_tail_buf_1_t from=1n to=$record_stop
let vce_tail_buf_2_t = v(xrx.xlobuf.tail) - v(xrx.xlobuf.emt2)
meas tran vce_tail_buf_2 min vce_tail_buf_2_t from=1n to=$record_stop
let vce_tail_buf_3_t = v(xrx.xlobuf.tail) - v(xrx.xlobuf.emt3)
meas tran vce_tail_buf_3 min vce_tail_buf_3_t from=1n to=$record_stop
let vce_tail_buf_4_t = v(xrx.xlobuf.tail) - v(xrx.xlobuf.emt4)
meas tran vce_tail_buf_4 min vce_tail_buf_4_t from=1n to=$record_stop
let vce_tail_mix_i_t = v(xrx.xmix.taili) - v(xrx.xmix.emti)
meas tran vce_tail_mix_i min vce_tail_mix_i_t from=1n to=$record_stop
let vce_tail_mix_q_t = v(xrx.xmix.tailq) - v(xrx.xmix.emtq)
meas tran vce_tail_mix_q min vce_tail_mix_q_t from=1n to=$record_stop
let vce_tail_min = vce_tail_lna_1
foreach device vce_tail_lna_2 vce_tail_buf_1 vce_tail_buf_2 vce_tail_buf_3 vce_tail_buf_4 vce_tail_mix_i vce_tail_mix_q
  if $device < vce_tail_min
    let vce_tail_min = $device
  end
end
echo "tail_vce_min_v = $&vce_tail_min"

* BUFFER CURRENT
let buffer_tail = @q.xrx.xlobuf.xqt1.qnpn13g2[ic] + @q.xrx.xlobuf.xqt2.qnpn13g2[ic] + @q.xrx.xlobuf.xqt3.qnpn13g2[ic] + @q.xrx.xlobuf.xqt4.qnpn13g2[ic]
meas tran buffer_avg avg buffer_tail from=1n to=$record_stop
let buffer_ma = 1e3*buffer_avg
echo "buffer_current_ma = $&buffer_ma"

* MIXER TAIL BIAS
* The post step takes the 60 GHz ripple on vtail, which the buffer's tails
* once shared.
wrdata channel_bias.txt v(xrx.vtail)

* LO AT THE QUADS
* The post step takes the 30 GHz fundamental, since the swing carries the
* harmonics too.
let lo_i = v(xrx.loip) - v(xrx.loin)
let lo_q = v(xrx.loqp) - v(xrx.loqn)
wrdata channel_lo.txt lo_i lo_q

* LO COMMON MODE
* The post step takes the 60 GHz common mode at the buffer outputs and at
* each core's quad bases.
let cm_buf = (v(xrx.lobp) + v(xrx.lobn))/2
let cm_i = (v(xrx.loip) + v(xrx.loin))/2
let cm_q = (v(xrx.loqp) + v(xrx.loqn))/2
wrdata channel_cm.txt cm_buf cm_i cm_q

* supply power averaged over the record, so a dead operating point shows
let supply = -1e3*(v(vcc)*vvcc#branch + v(vddd)*vvddd#branch)
meas tran power_avg avg supply from=1n to=$record_stop
echo "power_mw = $&power_avg"

let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata channel_if.txt ifi ifq
.endc
.end
