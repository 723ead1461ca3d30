.subckt iq_mixer rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc gnd

* CORES
XCORE ifip ifin ifqp ifqn loip loin loqp loqn basep basen basep basen taili tailq vcc gnd iq_mixer_core

* RF COUPLING
XCRFP basep rfp cap_cmim w=14u l=14u          $ 0.3 pF, 18 ohm at 30 GHz
XCRFN basen rfn cap_cmim w=14u l=14u          $ matches XCRFP
XCBP rfp gnd cparasitic c=3.3f                $ bottom plate, on the driven side
XCBN rfn gnd cparasitic c=3.3f                $ matches XCBP
XRBP vbase basep gnd rppd w=1u l=11.4u b=0    $ 3 kohm, light load on the LNA tank
XRBN vbase basen gnd rppd w=1u l=11.4u b=0    $ matches XRBP

* QUAD BASE BIAS
XRQIP vquad loip gnd rppd w=1u l=7.5u b=0     $ 2 kohm, 40 times the hybrid port
XRQIN vquad loin gnd rppd w=1u l=7.5u b=0     $ matches XRQIP
XRQQP vquad loqp gnd rppd w=1u l=7.5u b=0     $ matches XRQIP
XRQQN vquad loqn gnd rppd w=1u l=7.5u b=0     $ matches XRQIP

* LO ROUTES
* Only the 20 um from the hybrid to the core's edge; the tracks inside the
* drawn core come with its extraction.
XCRIP loip gnd cparasitic c=5f                $ 20 um route
XCRIN loin gnd cparasitic c=5f                $ 20 um route
XCRQP loqp gnd cparasitic c=5f                $ 20 um route
XCRQN loqn gnd cparasitic c=5f                $ 20 um route

* TAILS
* Ten Nx=3 units per tail at the reference's 0.1 mA per emitter, since the
* kit draws one mismatch per instance and the I/Q gain match follows the two
* tail currents. The degeneration is six rppd units wide at the unit's
* length, 1/30 of the reference's, so head and sheet scale together.
XQTI_1 taili vtail emti gnd npn13G2 Nx=3      $ 3 mA in ten units
XQTI_2 taili vtail emti gnd npn13G2 Nx=3
XQTI_3 taili vtail emti gnd npn13G2 Nx=3
XQTI_4 taili vtail emti gnd npn13G2 Nx=3
XQTI_5 taili vtail emti gnd npn13G2 Nx=3
XQTI_6 taili vtail emti gnd npn13G2 Nx=3
XQTI_7 taili vtail emti gnd npn13G2 Nx=3
XQTI_8 taili vtail emti gnd npn13G2 Nx=3
XQTI_9 taili vtail emti gnd npn13G2 Nx=3
XQTI_10 taili vtail emti gnd npn13G2 Nx=3
XRTI emti gnd gnd rppd w=18u l=3u b=0        $ 47 ohm, six units wide at the unit's length, 0.14 V at 3 mA
XQTQ_1 tailq vtail emtq gnd npn13G2 Nx=3      $ same as XQTI_1
XQTQ_2 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_3 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_4 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_5 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_6 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_7 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_8 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_9 tailq vtail emtq gnd npn13G2 Nx=3
XQTQ_10 tailq vtail emtq gnd npn13G2 Nx=3
XRTQ emtq gnd gnd rppd w=18u l=3u b=0        $ same as XRTI

.ends iq_mixer
