.subckt bias_tree iref vtail vbase vcas vquad vcc gnd

* TAIL REFERENCE
XQref iref vtail eref gnd npn13G2 Nx=1          $ 100 uA reference, density every tail scales from
XRref eref gnd gnd rppd w=1e-6 l=7.5e-6 b=0    $ 2 kohm, 0.2 V of degeneration sets the mirror accuracy
XQhelp vcc iref vtail gnd npn13G2 Nx=1         $ beta helper, keeps the tails' base current off iref
XRhelp vtail gnd gnd rppd w=1e-6 l=38e-6 b=0   $ 10 kohm, 100 uA standing current in the helper

* INPUT PAIR BASE LEVEL
* vbase is one Vbe plus a fraction of vcc, so it rises at cold with the
* input pairs' Vbe and the tails below them keep about 0.35 V.
XRbup vcc vbase gnd rppd w=1e-6 l=9.75e-6 b=0  $ 2.6 kohm, 500 uA keeps vbase near 0.6 kohm
XQbd vbase vbase ebd gnd npn13G2 Nx=1          $ diode, Vbe of the input pairs' density
XRbd ebd gnd gnd rppd w=2e-6 l=5.3e-6 b=0      $ 0.72 kohm, 0.36 V above the diode leaves the tails 0.2 V of Vce

* CASCODE BASE LEVEL
* Two diodes in series: vcas can sink the reversed base current of a cascode
* at ff_cold, since the excess simply flows in the stack.
XRcup vcc vcas gnd rppd w=2e-6 l=15e-6 b=0     $ 2 kohm, 250 uA down the stack
XQcd1 vcas vcas ncd gnd npn13G2 Nx=1           $ upper diode
XQcd2 ncd ncd ecd gnd npn13G2 Nx=1             $ lower diode
XRcd ecd gnd gnd rppd w=2e-6 l=10.9e-6 b=0     $ 1.45 kohm, keeps the lower devices 0.7 V above the raised vbase

* QUAD BASE LEVEL
* vquad hangs a fixed drop below vcc, so the quad emitters follow the IF
* common mode and the quads' Vce does not grow with supply.
XRqup vcc vquad gnd rppd w=2e-6 l=18.2e-6 b=0  $ 2.4 kohm, 0.625 V drop at 260 uA
XQqm vquad vtail eqm gnd npn13G2 Nx=1          $ mirror sink, 3x the reference current
XRqm eqm gnd gnd rppd w=2e-6 l=4.8e-6 b=0      $ 0.61 kohm, scaled for 300 uA less the density step

* DECOUPLING
XCtail vtail gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF, keeps LO feedthrough off the tails
XCbase vbase gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCcas vcas gnd cap_cmim w=30e-6 l=30e-6        $ 1.35 pF, cascode bases must be an AC ground at 30 GHz
XCquad vquad gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
.ends bias_tree
