.subckt bias_tree iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc gnd

* TAIL REFERENCE
XQref iref vtail eref gnd npn13G2 Nx=1          $ 100 uA reference, density every tail scales from
XRref eref gnd gnd rppd w=1e-6 l=7.5e-6 b=0    $ 2 kohm, 0.2 V of degeneration sets the mirror accuracy
XQhelp vcc iref vtail gnd npn13G2 Nx=1         $ beta helper of the LNA and mixer tails
XRhelp vtail gnd gnd rppd w=1e-6 l=38e-6 b=0   $ 10 kohm, 100 uA standing current in the helper

* BUFFER TAIL LEVEL
* A second follower on iref gives the LO buffer's tails a vtail of their own.
* The buffer's tail node swings about 0.1 V at 60 GHz, and on a shared vtail
* that ripple modulated both mixer tails and turned I and Q apart.
XQhelplo vcc iref vtail_lo gnd npn13G2 Nx=1    $ same as XQhelp, so vtail_lo sits within a few mV of vtail
XRhelplo vtail_lo gnd gnd rppd w=1e-6 l=38e-6 b=0 $ 10 kohm, as XRhelp

* INPUT PAIR BASE LEVEL
* vbase is one Vbe plus a fraction of vcc, so it rises at cold with the
* input pairs' Vbe, and the LNA and mixer tails keep 0.23 V at ss_cold.
XRbup vcc vbase gnd rppd w=1e-6 l=9.75e-6 b=0  $ 2.6 kohm, 460 uA at tt
XQbd vbase vbase ebd gnd npn13G2 Nx=1          $ diode, Vbe of the input pairs' density
XRbd ebd gnd gnd rppd w=2e-6 l=7.8e-6 b=0      $ 1.05 kohm, 0.47 V above the diode at tt

* CASCODE BASE LEVEL
* Two diodes in series: vcas can sink the reversed base current of a cascode
* at ff_cold, since the excess simply flows in the stack.
XRcup vcc vcas gnd rppd w=2e-6 l=11.4e-6 b=0   $ 1.5 kohm, 250 uA down the stack at tt
XQcd1 vcas vcas ncd gnd npn13G2 Nx=1           $ upper diode
XQcd2 ncd ncd ecd gnd npn13G2 Nx=1             $ lower diode
XRcd ecd gnd gnd rppd w=2e-6 l=14.5e-6 b=0     $ 1.9 kohm, follows vbase up so the LNA's lower pair keeps 0.7 V

* BUFFER BASE LEVEL
* The buffer pair runs at 1 mA per emitter through each crossover, three times
* the input pairs' density, so it needs its own level 0.2 V above vbase for
* its tails to keep 0.24 V of Vce at the lowest point of the LO cycle.
XRblup vcc vbase_lo gnd rppd w=1e-6 l=11.67e-6 b=0 $ 3.1 kohm, 320 uA at tt
XQbdlo vbase_lo vbase_lo ebdlo gnd npn13G2 Nx=1 $ diode
XRbdlo ebdlo gnd gnd rppd w=1e-6 l=8.6e-6 b=0  $ 2.3 kohm, 0.69 V above the diode at tt

* BUFFER CASCODE LEVEL
XRclup vcc vcas_lo gnd rppd w=2e-6 l=6e-6 b=0  $ 0.81 kohm, 290 uA down the stack at tt
XQcdlo1 vcas_lo vcas_lo ncdlo gnd npn13G2 Nx=1 $ upper diode, sinks the cascodes' reversed base current
XQcdlo2 ncdlo ncdlo ecdlo gnd npn13G2 Nx=1     $ lower diode
XRcdlo ecdlo gnd gnd rppd w=2e-6 l=16e-6 b=0   $ 2.1 kohm, lifts the pair's collectors as far as vbase_lo lifts its bases

* QUAD BASE LEVEL
* vquad hangs a fixed drop below vcc, so the quad emitters follow the IF
* common mode and the quads' Vce does not grow with supply.
XRqup vcc vquad gnd rppd w=2e-6 l=15.9e-6 b=0  $ 2.1 kohm, 0.55 V drop at 260 uA
XQqm vquad vtail eqm gnd npn13G2 Nx=1          $ mirror sink, 2.6x the reference current
XRqm eqm gnd gnd rppd w=2e-6 l=4.8e-6 b=0      $ 0.66 kohm, 0.17 V at 260 uA after the density step

* DECOUPLING
* XCref makes iref the loop's dominant pole. Without it the helper loop rang
* at 1.5 to 2.7 GHz after a step of the reference, because the helper's
* emitter drives every tail base in the channel.
XCref iref gnd cap_cmim w=14e-6 l=14e-6        $ 300 fF, puts the loop's unity gain near 250 MHz
XCtail vtail gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCbase vbase gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCcas vcas gnd cap_cmim w=30e-6 l=30e-6        $ 1.35 pF, cascode bases must be an AC ground at 30 GHz
XCquad vquad gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCtaillo vtail_lo gnd cap_cmim w=30e-6 l=30e-6 $ 1.35 pF, takes the buffer tails' 2xLO ripple
XCbaselo vbase_lo gnd cap_cmim w=20e-6 l=20e-6 $ 600 fF
XCcaslo vcas_lo gnd cap_cmim w=30e-6 l=30e-6   $ 1.35 pF, as XCcas
.ends bias_tree
