.subckt lna rfp rfn outp outn vbase vcas vtail vcc gnd

* INPUT MATCH
XCinp bp rfp cap_cmim w=18u l=18u              $ 0.49 pF, 11 ohm at 30 GHz, part of the input resonance
XCPinp rfp gnd cparasitic c=4.3f               $ bottom plate on the pad side, 18 um square
XCinn bn rfn cap_cmim w=18u l=18u              $ matches XCinp
XCPinn rfn gnd cparasitic c=4.3f               $ matches XCPinp
Lbp bp lbp 414p                                $ tunes out Cpi and the coupling cap at 30 GHz
Rbp lbp basep 6.50                             $ Q = 12 at 30 GHz
Lbn bn lbn 414p                                $ matches Lbp
Rbn lbn basen 6.50                             $ matches Rbp

* BASE BIAS
* The feed is kept at 1 kohm, because its base-current drop comes straight
* off the tail's collector, which has no headroom to spare at ss_hot.
XRbp bp vbase gnd rppd w=1u l=3.5u b=0         $ 0.97 kohm, about 0.2 dB of NF
XRbn bn vbase gnd rppd w=1u l=3.5u b=0         $ matches XRbp

* INPUT PAIR
XQ1 c1p basep e1p gnd npn13G2 Nx=10            $ 3 mA at 0.3 mA per emitter, the density vbase is set for
XQ2 c1n basen e1n gnd npn13G2 Nx=10            $ matches XQ1
Lep e1p lep 62p                                $ wT*Le gives the 50 ohm real part
Rep lep tail 0.974                             $ Q = 12 at 30 GHz
Len e1n len 62p                                $ matches Lep
Ren len tail 0.974                             $ matches Rep

* CASCODE
XQ3 outp vcas c1p gnd npn13G2 Nx=4             $ 0.75 mA per emitter, high fT with a small collector
XQ4 outn vcas c1n gnd npn13G2 Nx=4             $ matches XQ3
XCcas vcas gnd cap_cmim w=20u l=20u            $ 0.6 pF at the cascode bases, bottom plate on gnd

* LOAD
* The shunt rppd sets the gain, which the Q = 12 tank alone would make far
* too high, and it lowers the output Q for stability.
Llp vcc llp 253p                               $ resonates the output and mixer input at 30 GHz
Rlp llp outp 3.97                              $ Q = 12 at 30 GHz
Lln vcc lln 253p                               $ matches Llp
Rln lln outn 3.97                              $ matches Rlp
XRlp vcc outp gnd rppd w=2.16u l=0.5u b=0      $ 92 ohm, 13 dB to the mixer bases at tt
XRln vcc outn gnd rppd w=2.16u l=0.5u b=0      $ matches XRlp

* TAIL
* Each device runs 3 mA at three times the reference density, so its Vbe
* is about 28 mV above the reference and the 0.2 V becomes 0.16 V here.
XQt1 tail vtail et1 gnd npn13G2 Nx=10          $ 3 mA, least quasi-saturation near 0.1 V of Vce
XRt1 et1 gnd gnd rppd w=3.8u l=0.5u b=0        $ 53 ohm, 0.16 V at 3 mA
XQt2 tail vtail et2 gnd npn13G2 Nx=10          $ matches XQt1
XRt2 et2 gnd gnd rppd w=3.8u l=0.5u b=0        $ matches XRt1

* WIRE LOADS
XWbp basep gnd cparasitic c=3f                 $ coil to base
XWbn basen gnd cparasitic c=3f                 $ coil to base
XWcp c1p gnd cparasitic c=3f                   $ pair collector to cascode emitter
XWcn c1n gnd cparasitic c=3f                   $ pair collector to cascode emitter
XWop outp gnd cparasitic c=5f                  $ cascode collector, coil and shunt
XWon outn gnd cparasitic c=5f                  $ cascode collector, coil and shunt
XWt tail gnd cparasitic c=5f                   $ emitter coils to the tail devices
.ends lna
