.subckt lo_buffer lop lon outp outn vbase vcas vtail vcc gnd

* INPUT MATCH
XCINP basep lop cap_cmim w=20u l=20u          $ 0.6 pF, 9 ohm at 30 GHz
XCINN basen lon cap_cmim w=20u l=20u          $ matches XCINP
XCBINP lop gnd cparasitic c=5.5f              $ bottom plate on the pin side
XCBINN lon gnd cparasitic c=5.5f              $ matches XCBINP
LIN basep inmid 0.85n                         $ resonates the pair's input capacitance
RIN inmid basen {2*3.14159*30e9*0.85n/12}     $ Q = 12 at 30 GHz
XRIN basep basen gnd rppd w=2u l=0.64u b=0    $ 116 ohm, 100 ohm with the pair's own input loss
XRBP vbase basep gnd rppd w=1u l=7.5u b=0     $ 2 kohm, about 25 mV drop at the mean base current
XRBN vbase basen gnd rppd w=1u l=7.5u b=0     $ matches XRBP

* SWITCHING PAIR
XQ1 casn basep tail gnd npn13G2 Nx=6          $ 12 mA peak at 2 mA per emitter, near peak fT
XQ2 casp basen tail gnd npn13G2 Nx=6          $ matches XQ1

* CASCODE
XQ3 outn vcas casn gnd npn13G2 Nx=6           $ same density as the pair
XQ4 outp vcas casp gnd npn13G2 Nx=6           $ matches XQ3

* TUNED LOADS
LLP vcc lpmid 0.39n                           $ resonates the collector, the trap, the route and the hybrid coupling plate
RLP lpmid outp {2*3.14159*30e9*0.39n/12}      $ Q = 12 at 30 GHz
LLN vcc lnmid 0.39n                           $ matches LLP
RLN lnmid outn {2*3.14159*30e9*0.39n/12}      $ matches RLP
XRLP vcc outp gnd rppd w=4u l=5u b=0          $ 340 ohm, holds the hybrid input near 0.32 V peak at every corner
XRLN vcc outn gnd rppd w=4u l=5u b=0          $ matches XRLP

* THIRD HARMONIC TRAPS
* The hard-switched pair's third harmonic reached the hybrid's near-end (loq)
* port at a third of the fundamental and flattened the Q quads' zero crossings,
* which cost the Q core 0.6 dB. A series trap at 90 GHz on each output takes it out.
LH3P outp h3p 156p                            $ series resonance at 90 GHz with the 20 fF MIM
RH3P h3p h3pc {2*3.14159*30e9*156p/12}        $ Q = 12 at 30 GHz
XCH3P h3pc gnd cap_cmim w=3.64u l=3.64u       $ 20 fF, bottom plate on gnd
LH3N outn h3n 156p                            $ matches LH3P
RH3N h3n h3nc {2*3.14159*30e9*156p/12}        $ matches RH3P
XCH3N h3nc gnd cap_cmim w=3.64u l=3.64u       $ matches XCH3P

* TAIL
XQT1 tail vtail emt1 gnd npn13G2 Nx=10        $ 3 mA at 0.3 mA per emitter, same cell as the mixer tails
XRT1 emt1 gnd gnd rppd w=6u l=1u b=0          $ 54 ohm, as the mixer tails
XQT2 tail vtail emt2 gnd npn13G2 Nx=10        $ same as XQT1
XRT2 emt2 gnd gnd rppd w=6u l=1u b=0          $ same as XRT1
XQT3 tail vtail emt3 gnd npn13G2 Nx=10        $ same as XQT1
XRT3 emt3 gnd gnd rppd w=6u l=1u b=0          $ same as XRT1
XQT4 tail vtail emt4 gnd npn13G2 Nx=10        $ same as XQT1
XRT4 emt4 gnd gnd rppd w=6u l=1u b=0          $ same as XRT1

* WIRE LOADS
XWBP basep gnd cparasitic c=3f                $ coil to base
XWBN basen gnd cparasitic c=3f                $ coil to base
XWCP casp gnd cparasitic c=3f                 $ pair collector to cascode emitter
XWCN casn gnd cparasitic c=3f                 $ pair collector to cascode emitter
XWT tail gnd cparasitic c=5f                  $ pair emitters to the four tail devices
.ends lo_buffer
