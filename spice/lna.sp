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
XRlp vcc outp gnd rppd w=2.16u l=0.5u b=0      $ 92 ohm, about 11 dB to the mixer bases at tt (lna_sp)
XRln vcc outn gnd rppd w=2.16u l=0.5u b=0      $ matches XRlp

* TAIL
* Three Nx=10 devices a side run at the reference's 0.1 mA per emitter, and a
* resistor six rppd units wide at the unit's length gives 1/30 of the
* reference's degeneration.
XQt1 tail vtail et1 gnd npn13G2 Nx=10          $ 1 mA
XQt2 tail vtail et1 gnd npn13G2 Nx=10          $ same as XQt1
XQt3 tail vtail et1 gnd npn13G2 Nx=10          $ same as XQt1
XRt1 et1 gnd gnd rppd w=18u l=3u b=0          $ 47 ohm, six units wide at the unit's length, 0.14 V at 3 mA
XQt4 tail vtail et2 gnd npn13G2 Nx=10          $ same as XQt1
XQt5 tail vtail et2 gnd npn13G2 Nx=10          $ same as XQt1
XQt6 tail vtail et2 gnd npn13G2 Nx=10          $ same as XQt1
XRt2 et2 gnd gnd rppd w=18u l=3u b=0          $ same as XRt1

* WIRE LOADS
XWbp basep gnd cparasitic c=3f                 $ coil to base
XWbn basen gnd cparasitic c=3f                 $ coil to base
XWcp c1p gnd cparasitic c=3f                   $ pair collector to cascode emitter
XWcn c1n gnd cparasitic c=3f                   $ pair collector to cascode emitter
XWop outp gnd cparasitic c=5f                  $ cascode collector, coil and shunt
XWon outn gnd cparasitic c=5f                  $ cascode collector, coil and shunt
XWt tail gnd cparasitic c=5f                   $ emitter coils to the tail devices
.ends lna
