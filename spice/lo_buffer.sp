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
* vbase_lo and vcas_lo hold the base-collector junction under 0.35 V forward at
* the LO peak (ss_cold), since at 0.5 V a slow, cold npn13G2 loses up to half
* its fT near this current.
XQ1 casn basep tail gnd npn13G2 Nx=6          $ 12 mA peak at 2 mA per emitter
XQ2 casp basen tail gnd npn13G2 Nx=6          $ matches XQ1

* CASCODE
* Over the LO cycle each cascode keeps at least 0.52 V of Vce (ff_hot_low) and
* at most 0.38 V forward on its base-collector junction (hbt_bcs_passive_wcs).
XQ3 outn vcas casn gnd npn13G2 Nx=6           $ same density as the pair
XQ4 outp vcas casp gnd npn13G2 Nx=6           $ matches XQ3

* TUNED LOADS
* No shunt resistor: the hybrid's input and the traps' loss set the level.
LLP vcc lpmid 77p                             $ resonates the collector, the three traps, the route and the hybrid coupling plate
RLP lpmid outp {2*3.14159*30e9*77p/12}        $ Q = 12 at 30 GHz
LLN vcc lnmid 77p                             $ matches LLP
RLN lnmid outn {2*3.14159*30e9*77p/12}        $ matches RLP

* HARMONIC TRAPS
* The hard-switched pair's current is a square wave. Its second harmonic left
* both outputs in phase (50 mV of common mode at tt), its third and fifth
* reached the hybrids' near-end (loq) ports at two to three times the level
* of the far-end ports, and each moved the Q quads' zero crossings against
* the I quads', by 1 to 5 deg of IF phase between the cores. A series trap
* for each harmonic on each output shorts it. The MIMs are large and the coils
* small, so that a MIM corner of 10 % detunes each trap by only a few ohms.
LH2P outp h2p 58.6p                           $ series resonance at 60 GHz
RH2P h2p h2pc {2*3.14159*30e9*58.6p/12}       $ Q = 12 at 30 GHz
XCH2P h2pc gnd cap_cmim w=8.944u l=8.944u     $ 120 fF, bottom plate on gnd
LH2N outn h2n 58.6p                           $ matches LH2P
RH2N h2n h2nc {2*3.14159*30e9*58.6p/12}       $ matches RH2P
XCH2N h2nc gnd cap_cmim w=8.944u l=8.944u     $ matches XCH2P
LH3P outp h3p 26.1p                           $ series resonance at 90 GHz
RH3P h3p h3pc {2*3.14159*30e9*26.1p/12}       $ Q = 12 at 30 GHz
XCH3P h3pc gnd cap_cmim w=8.944u l=8.944u     $ 120 fF, bottom plate on gnd
LH3N outn h3n 26.1p                           $ matches LH3P
RH3N h3n h3nc {2*3.14159*30e9*26.1p/12}       $ matches RH3P
XCH3N h3nc gnd cap_cmim w=8.944u l=8.944u     $ matches XCH3P
LH5P outp h5p 56.3p                           $ series resonance at 150 GHz, else the other traps resonate the node there
RH5P h5p h5pc {2*3.14159*30e9*56.3p/12}       $ Q = 12 at 30 GHz
XCH5P h5pc gnd cap_cmim w=3.651u l=3.651u     $ 20 fF, bottom plate on gnd
LH5N outn h5n 56.3p                           $ matches LH5P
RH5N h5n h5nc {2*3.14159*30e9*56.3p/12}       $ matches RH5P
XCH5N h5nc gnd cap_cmim w=3.651u l=3.651u     $ matches XCH5P

* TAIL
* Three times the mixer tails' density, since the four Nx=10 devices must
* carry 12 mA. vtail_lo carries the density step, and the degeneration is six
* of the bias tree's rppd units wide at the unit's length, as in the mixer tails.
XQT1 tail vtail emt1 gnd npn13G2 Nx=10        $ 3 mA at 0.3 mA per emitter
XRT1 emt1 gnd gnd rppd w=18u l=3u b=0        $ 47 ohm, six units wide at the unit's length, 0.14 V at 3 mA
XQT2 tail vtail emt2 gnd npn13G2 Nx=10        $ same as XQT1
XRT2 emt2 gnd gnd rppd w=18u l=3u b=0        $ same as XRT1
XQT3 tail vtail emt3 gnd npn13G2 Nx=10        $ same as XQT1
XRT3 emt3 gnd gnd rppd w=18u l=3u b=0        $ same as XRT1
XQT4 tail vtail emt4 gnd npn13G2 Nx=10        $ same as XQT1
XRT4 emt4 gnd gnd rppd w=18u l=3u b=0        $ same as XRT1

* WIRE LOADS
XWBP basep gnd cparasitic c=3f                $ coil to base
XWBN basen gnd cparasitic c=3f                $ coil to base
XWCP casp gnd cparasitic c=3f                 $ pair collector to cascode emitter
XWCN casn gnd cparasitic c=3f                 $ pair collector to cascode emitter
XWT tail gnd cparasitic c=5f                  $ pair emitters to the four tail devices
.ends lo_buffer
