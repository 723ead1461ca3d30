model_hybrid: each hybrid's transfer per code at 30 GHz, the model's hybrid block run
.include $ROOT/spice/iq_mixer.sp

* SUPPLIES AND BIAS
VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
IREF vcc iref 100u
XBIAS iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc 0 bias_tree

* LO SOURCE
VLOP lops 0 dc 0 ac 1
VLON lons 0 dc 0 ac 1 180
RLOP lops lop 50
RLON lons lon 50
XBUF lop lon lobp lobn vbase_lo vcas_lo vtail_lo vcc 0 lo_buffer
XWLOBP lobp 0 cparasitic c=5f   $ 20 um buffer-to-hybrid route
XWLOBN lobn 0 cparasitic c=5f   $ same length

* TRIM DRIVERS
* Each hybrid has its own bits, so one can step while the other holds code 4.
VTA0 ta0 0 dc 0
VTA1 ta1 0 dc 0
VTA2 ta2 0 dc 0
VTB0 tb0 0 dc 0
VTB1 tb1 0 dc 0
VTB2 tb2 0 dc 0
RTA0 ta0 trim_a0 1k
RTA1 ta1 trim_a1 1k
RTA2 ta2 trim_a2 1k
RTB0 tb0 trim_b0 1k
RTB1 tb1 trim_b1 1k
RTB2 tb2 trim_b2 1k

* HYBRIDS AND MIXER
XHYBA lobp loip loqp trim_a0 trim_a1 trim_a2 vddd 0 trd_hybrid
XHYBB lobn loin loqn trim_b0 trim_b1 trim_b2 vddd 0 trd_hybrid
XMIX rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc 0 iq_mixer
RRFP rfp 0 50
RRFN rfn 0 50
CIFIP ifip 0 0.5p
CIFIN ifin 0 0.5p
CIFQP ifqp 0 0.5p
CIFQN ifqn 0 0.5p

.control
set num_threads=1
op
let vddd_now = v(vddd)
set vddd_level = "$&vddd_now"

* TRANSFERS
* One line per hybrid and code: the loi and loq port voltages over the
* hybrid's own input voltage, real and imaginary parts. The other hybrid
* holds code 4.
foreach hybrid a b
  foreach code 0 1 2 3 4 5 6 7
    let c = $code
    let bit0 = (c - 2*floor(c/2))*$vddd_level
    let bit1 = (floor(c/2) - 2*floor(c/4))*$vddd_level
    let bit2 = floor(c/4)*$vddd_level
    let hold = $vddd_level
    if $hybrid eq a
      alter VTA0 dc = $&bit0
      alter VTA1 dc = $&bit1
      alter VTA2 dc = $&bit2
      alter VTB0 dc = 0
      alter VTB1 dc = 0
      alter VTB2 dc = $&hold
    else
      alter VTA0 dc = 0
      alter VTA1 dc = 0
      alter VTA2 dc = $&hold
      alter VTB0 dc = $&bit0
      alter VTB1 dc = $&bit1
      alter VTB2 dc = $&bit2
    end
    ac lin 1 30e9 30e9
    if $hybrid eq a
      let hi = v(loip)/v(lobp)
      let hq = v(loqp)/v(lobp)
    else
      let hi = v(loin)/v(lobn)
      let hq = v(loqn)/v(lobn)
    end
    let hi_re = real(hi)
    let hi_im = imag(hi)
    let hq_re = real(hq)
    let hq_im = imag(hq)
    echo "hybrid $hybrid $code $&hi_re $&hi_im $&hq_re $&hq_im"
    destroy all
  end
end
.endc
.end
