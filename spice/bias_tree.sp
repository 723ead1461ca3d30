.subckt bias_tree iref vtail vbase vcas vquad vtail_lo vbase_lo vcas_lo vcc gnd

* TAIL REFERENCE
* The LNA and mixer tails run at the reference's 0.1 mA per emitter, and every
* tail degeneration is built from one rppd unit (w=3u l=3u, 282 ohm at tt).
* Head and sheet resistance then scale together and no density step is left,
* so the tail currents follow the unit counts over temperature and corner.
XQref nrc vtail eref gnd npn13G2 Nx=1          $ 100 uA
XRref1 eref nref1 gnd rppd w=3u l=3u b=0       $ five units in series, 1.41 kohm, 0.14 V at tt
XRref2 nref1 nref2 gnd rppd w=3u l=3u b=0
XRref3 nref2 nref3 gnd rppd w=3u l=3u b=0
XRref4 nref3 nref4 gnd rppd w=3u l=3u b=0
XRref5 nref4 gnd gnd rppd w=3u l=3u b=0
XQrc iref vbase nrc gnd npn13G2 Nx=1           $ cascode, holds XQref at 0.3 to 0.41 V like the tails, so it heats no more than they do
XQhelp vcc iref vtail gnd npn13G2 Nx=2         $ beta helper of the LNA and mixer tails
XQsink vtail vtail esink gnd npn13G2 Nx=1      $ 100 uA standing current in XQhelp, equal to XQsinklo's
XRsink1 esink nsink1 gnd rppd w=3u l=3u b=0
XRsink2 nsink1 nsink2 gnd rppd w=3u l=3u b=0
XRsink3 nsink2 nsink3 gnd rppd w=3u l=3u b=0
XRsink4 nsink3 nsink4 gnd rppd w=3u l=3u b=0
XRsink5 nsink4 gnd gnd rppd w=3u l=3u b=0

* BUFFER TAIL LEVEL
* The buffer's four Nx=10 tails carry 12 mA at 0.3 mA per emitter, three times
* the reference's density. XQhelplo carries XQhelp's current in 3.5 times the
* emitters, which puts vtail_lo Vt*ln(3.5) above vtail: ln 3 for the density
* step and the rest for the 8 mV that the tails' emitter and base resistance
* drop on top of it. With Nx=9 against 3 (ln 3 alone) the buffer drew 11.48 to
* 11.71 mA at DC over the corners and crossings. A follower of its own keeps
* the buffer's 60 GHz tail ripple off the mixer tails.
XQhelplo vcc iref vtail_lo gnd npn13G2 Nx=7    $ 3.5 times XQhelp's emitters
XQsinklo vtail_lo vtail esinklo gnd npn13G2 Nx=1 $ same as XQsink
XRsinklo1 esinklo nsinklo1 gnd rppd w=3u l=3u b=0
XRsinklo2 nsinklo1 nsinklo2 gnd rppd w=3u l=3u b=0
XRsinklo3 nsinklo2 nsinklo3 gnd rppd w=3u l=3u b=0
XRsinklo4 nsinklo3 nsinklo4 gnd rppd w=3u l=3u b=0
XRsinklo5 nsinklo4 gnd gnd rppd w=3u l=3u b=0

* INPUT PAIR BASE LEVEL
* vbase is one Vbe plus a fraction of vcc, so it rises at cold with the
* input pairs' Vbe, and the LNA and mixer tails keep 0.26 V at ss_cold.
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
* The buffer pair runs at 1 mA per emitter through each crossover, so its
* tails need a base level of their own. XRbglo takes most of the diode's
* share, so vbase_lo rises by 0.077 V from ss_hot to ss_cold instead of 0.14 V,
* and the tails keep about the same Vce hot and cold while the pair's base
* stays low enough at ss_cold.
XRblup vcc vbase_lo gnd rppd w=1u l=7.39u b=0  $ 1.97 kohm, 540 uA at tt
XQbdlo vbase_lo vbase_lo ebdlo gnd npn13G2 Nx=1 $ diode
XRbdlo ebdlo gnd gnd rppd w=1u l=20.2u b=0     $ 5.26 kohm
XRbglo vbase_lo gnd gnd rppd w=1u l=13.7u b=0  $ 3.59 kohm to ground

* BUFFER CASCODE LEVEL
* At ss_cold the pair's collectors must sit within a Vbe of vcc to keep the
* pair's base-collector junction under 0.35 V forward at the LO peak, so
* vcas_lo hangs only 0.036 to 0.054 V below vcc. The cascodes still have room,
* because their collectors swing by less than their bases are lifted.
XRclup vcc vcas_lo gnd rppd w=4u l=1.58u b=0   $ 120 ohm, 0.3 to 0.45 mA down the stack
XQcdlo1 vcas_lo vcas_lo ncdlo gnd npn13G2 Nx=1 $ upper diode, sinks the cascodes' reversed base current
XQcdlo2 ncdlo ncdlo ecdlo gnd npn13G2 Nx=1     $ lower diode
XRcdlo ecdlo gnd gnd rppd w=2u l=15.2u b=0     $ 2.0 kohm

* QUAD BASE LEVEL
* vquad hangs a fixed drop below vcc, so the quad emitters follow the IF
* common mode and the quads' Vce does not grow with supply.
XRqup vcc vquad gnd rppd w=2e-6 l=15.9e-6 b=0  $ 2.1 kohm, 0.56 V drop at tt
XQqm vquad vtail eqm gnd npn13G2 Nx=3          $ mirror sink, 270 uA at nearly the reference's density
XRqm1 eqm nqm1 gnd rppd w=3u l=3u b=0          $ two units in series
XRqm2 nqm1 gnd gnd rppd w=3u l=3u b=0

* DECOUPLING
* XCref makes iref the loop's dominant pole. Without it the helper loop rang
* at 1.5 to 2.7 GHz after a step of the reference, because the helper's
* emitter drives every tail base in the channel.
XCref iref gnd cap_cmim w=14e-6 l=14e-6        $ 300 fF
XCtail vtail gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCbase vbase gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCcas vcas gnd cap_cmim w=30e-6 l=30e-6        $ 1.35 pF, cascode bases must be an AC ground at 30 GHz
XCquad vquad gnd cap_cmim w=20e-6 l=20e-6      $ 600 fF
XCtaillo vtail_lo gnd cap_cmim w=30e-6 l=30e-6 $ 1.35 pF, takes the buffer tails' 2xLO ripple
XCbaselo vbase_lo gnd cap_cmim w=20e-6 l=20e-6 $ 600 fF
XCcaslo vcas_lo gnd cap_cmim w=30e-6 l=30e-6   $ 1.35 pF, as XCcas
.ends bias_tree
