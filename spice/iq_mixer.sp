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
* Thirty Nx=1 units per tail at the reference's 0.1 mA per emitter, since the
* kit draws one mismatch per instance and the I/Q gain match follows the two
* tail currents. Six rppd units in parallel give 1/30 of the reference's
* degeneration.
XQTI_1 taili vtail emti gnd npn13G2 Nx=1      $ 3 mA in thirty units
XQTI_2 taili vtail emti gnd npn13G2 Nx=1
XQTI_3 taili vtail emti gnd npn13G2 Nx=1
XQTI_4 taili vtail emti gnd npn13G2 Nx=1
XQTI_5 taili vtail emti gnd npn13G2 Nx=1
XQTI_6 taili vtail emti gnd npn13G2 Nx=1
XQTI_7 taili vtail emti gnd npn13G2 Nx=1
XQTI_8 taili vtail emti gnd npn13G2 Nx=1
XQTI_9 taili vtail emti gnd npn13G2 Nx=1
XQTI_10 taili vtail emti gnd npn13G2 Nx=1
XQTI_11 taili vtail emti gnd npn13G2 Nx=1
XQTI_12 taili vtail emti gnd npn13G2 Nx=1
XQTI_13 taili vtail emti gnd npn13G2 Nx=1
XQTI_14 taili vtail emti gnd npn13G2 Nx=1
XQTI_15 taili vtail emti gnd npn13G2 Nx=1
XQTI_16 taili vtail emti gnd npn13G2 Nx=1
XQTI_17 taili vtail emti gnd npn13G2 Nx=1
XQTI_18 taili vtail emti gnd npn13G2 Nx=1
XQTI_19 taili vtail emti gnd npn13G2 Nx=1
XQTI_20 taili vtail emti gnd npn13G2 Nx=1
XQTI_21 taili vtail emti gnd npn13G2 Nx=1
XQTI_22 taili vtail emti gnd npn13G2 Nx=1
XQTI_23 taili vtail emti gnd npn13G2 Nx=1
XQTI_24 taili vtail emti gnd npn13G2 Nx=1
XQTI_25 taili vtail emti gnd npn13G2 Nx=1
XQTI_26 taili vtail emti gnd npn13G2 Nx=1
XQTI_27 taili vtail emti gnd npn13G2 Nx=1
XQTI_28 taili vtail emti gnd npn13G2 Nx=1
XQTI_29 taili vtail emti gnd npn13G2 Nx=1
XQTI_30 taili vtail emti gnd npn13G2 Nx=1
XRTI_1 emti gnd gnd rppd w=3u l=3u b=0        $ 47 ohm as six units, 0.14 V at 3 mA
XRTI_2 emti gnd gnd rppd w=3u l=3u b=0
XRTI_3 emti gnd gnd rppd w=3u l=3u b=0
XRTI_4 emti gnd gnd rppd w=3u l=3u b=0
XRTI_5 emti gnd gnd rppd w=3u l=3u b=0
XRTI_6 emti gnd gnd rppd w=3u l=3u b=0
XQTQ_1 tailq vtail emtq gnd npn13G2 Nx=1      $ same as XQTI_1
XQTQ_2 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_3 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_4 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_5 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_6 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_7 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_8 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_9 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_10 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_11 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_12 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_13 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_14 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_15 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_16 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_17 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_18 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_19 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_20 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_21 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_22 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_23 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_24 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_25 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_26 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_27 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_28 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_29 tailq vtail emtq gnd npn13G2 Nx=1
XQTQ_30 tailq vtail emtq gnd npn13G2 Nx=1
XRTQ_1 emtq gnd gnd rppd w=3u l=3u b=0        $ same as XRTI_1
XRTQ_2 emtq gnd gnd rppd w=3u l=3u b=0
XRTQ_3 emtq gnd gnd rppd w=3u l=3u b=0
XRTQ_4 emtq gnd gnd rppd w=3u l=3u b=0
XRTQ_5 emtq gnd gnd rppd w=3u l=3u b=0
XRTQ_6 emtq gnd gnd rppd w=3u l=3u b=0

.ends iq_mixer
