.subckt iq_mixer rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn vbase vquad vtail vcc gnd

* CORES
XCORE ifip ifin ifqp ifqn loip loin loqp loqn basep basen basep basen taili tailq gnd iq_mixer_core

* IF LOADS
XRLIP vcc ifip gnd rppd w=4u l=4.4u b=0       $ 300 ohm, 0.45 V drop at 1.5 mA
XRLIN vcc ifin gnd rppd w=4u l=4.4u b=0       $ matches XRLIP
XRLQP vcc ifqp gnd rppd w=4u l=4.4u b=0       $ matches XRLIP
XRLQN vcc ifqn gnd rppd w=4u l=4.4u b=0       $ matches XRLIP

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
XCRIP loip gnd cparasitic c=10f               $ 40 um route
XCRIN loin gnd cparasitic c=10f               $ 40 um route
XCRQP loqp gnd cparasitic c=10f               $ 40 um route
XCRQN loqn gnd cparasitic c=10f               $ 40 um route

* TAILS
XQTI taili vtail emti gnd npn13G2 Nx=10       $ 3 mA at 0.3 mA per emitter, least quasi-saturation
XRTI emti gnd gnd rppd w=6u l=1u b=0          $ 54 ohm, 0.2 V less the Vbe step from 100 uA to 0.3 mA per emitter
XQTQ tailq vtail emtq gnd npn13G2 Nx=10       $ same as XQTI
XRTQ emtq gnd gnd rppd w=6u l=1u b=0          $ same as XRTI

.ends iq_mixer
