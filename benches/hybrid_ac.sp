hybrid_ac: TRD hybrid at 30 GHz between the LO buffer and the mixer quads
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
VTR0 tr0 0 dc 0
VTR1 tr1 0 dc 0
VTR2 tr2 0 dc 0
RTR0 tr0 trim0 1k
RTR1 tr1 trim1 1k
RTR2 tr2 trim2 1k

* HYBRIDS
* The zero-volt sources only measure the current into hybrid A and into its loads.
* s11 is hybrid A's own input match referred to 50 ohm, not the reflection seen by
* the buffer.
VSA lobp ina 0
XHYBA ina loia loqa trim0 trim1 trim2 vddd 0 trd_hybrid
XHYBB lobn loin loqn trim0 trim1 trim2 vddd 0 trd_hybrid
VSI loia loip 0
VSQ loqa loqp 0

* MIXER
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
set quad_list = ( )
set split_list = ( )
set match_list = ( )

* CODES 0 TO 7, BOTH HYBRIDS ALIKE
* Each list entry is offset by 1000 so that compose never sees a leading minus sign.
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let bit0 = (c - 2*floor(c/2))*$vddd_level
  let bit1 = (floor(c/2) - 2*floor(c/4))*$vddd_level
  let bit2 = floor(c/4)*$vddd_level
  alter VTR0 dc = $&bit0
  alter VTR1 dc = $&bit1
  alter VTR2 dc = $&bit2
  ac lin 1 30e9 30e9

  let quad = 1000 + 180/pi*ph(v(loqp)/v(loip))
  let split = 1000 + db(v(loqp)/v(loip))
  let zin = v(ina)/i(VSA)
  let match = 1000 + db((zin - 50)/(zin + 50))
  set quad_list = ( $quad_list $&quad )
  set split_list = ( $split_list $&split )
  set match_list = ( $match_list $&match )

  if $code = 4
    let load_i = 1e15*imag(i(VSI)/v(loip))/(2*pi*30e9)
    let load_q = 1e15*imag(i(VSQ)/v(loqp))/(2*pi*30e9)
    let load_diff = floor(1000*abs(load_i - load_q) + 0.5)/1000
    set load_i_text = "$&load_i"
    set load_q_text = "$&load_q"
    set load_diff_text = "$&load_diff"
  end
  destroy all
end

* FIGURES
compose quads values $quad_list
compose splits values $split_list
compose matches values $match_list
let quads = quads - 1000
let splits = splits - 1000
let matches = matches - 1000
let steps = quads[1,7] - quads[0,6]
let q0 = quads[0]
let q4 = quads[4]
let q7 = quads[7]
let s0 = splits[0]
let s4 = splits[4]
let s7 = splits[7]
let m0 = matches[0]
let m7 = matches[7]
let step_min = vecmin(steps)
let step_max = vecmax(steps)

* A code curve that stalls or turns back prints a ratio of 1000 in place of
* a meaningless quotient.
let step_ratio = 1000
if step_min > 0
  let step_ratio = step_max/step_min
end
let split_change = vecmax(splits) - vecmin(splits)
echo "quad_deg_c0 = $&q0"
echo "quad_deg_c4 = $&q4"
echo "quad_deg_c7 = $&q7"
echo "split_db_c0 = $&s0"
echo "split_db_c4 = $&s4"
echo "split_db_c7 = $&s7"
echo "s11_db_c0 = $&m0"
echo "s11_db_c7 = $&m7"
echo "port_load_i_ff = $load_i_text"
echo "port_load_q_ff = $load_q_text"
echo "port_load_diff_ff = $load_diff_text"
echo "step_min_deg = $&step_min"
echo "step_max_deg = $&step_max"
echo "step_ratio = $&step_ratio"
echo "split_change_db = $&split_change"
.endc
.end
