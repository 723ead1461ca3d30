.subckt iq_mixer_core ifip ifin ifqp ifqn loip loin loqp loqn rfip rfin rfqp rfqn taili tailq vcc gnd

* I CORE
* The kit draws one mismatch per instance whatever its Nx, so each
* transconductor is eight Nx=1 units, which average it out.
XQ1_1 emip rfip taili gnd npn13G2 Nx=1 $ 1.5 mA in eight units, low density keeps its Vbe and the tail node up
XQ1_2 emip rfip taili gnd npn13G2 Nx=1
XQ1_3 emip rfip taili gnd npn13G2 Nx=1
XQ1_4 emip rfip taili gnd npn13G2 Nx=1
XQ1_5 emip rfip taili gnd npn13G2 Nx=1
XQ1_6 emip rfip taili gnd npn13G2 Nx=1
XQ1_7 emip rfip taili gnd npn13G2 Nx=1
XQ1_8 emip rfip taili gnd npn13G2 Nx=1
XQ2_1 emin rfin taili gnd npn13G2 Nx=1 $ matches XQ1
XQ2_2 emin rfin taili gnd npn13G2 Nx=1
XQ2_3 emin rfin taili gnd npn13G2 Nx=1
XQ2_4 emin rfin taili gnd npn13G2 Nx=1
XQ2_5 emin rfin taili gnd npn13G2 Nx=1
XQ2_6 emin rfin taili gnd npn13G2 Nx=1
XQ2_7 emin rfin taili gnd npn13G2 Nx=1
XQ2_8 emin rfin taili gnd npn13G2 Nx=1
XQ3 ifip loip emip gnd npn13G2 Nx=3    $ 1.5 mA when on, Nx=2 switched too softly at ss_hot
XQ4 ifin loin emip gnd npn13G2 Nx=3    $ matches XQ3
XQ5 ifin loip emin gnd npn13G2 Nx=3    $ matches XQ3
XQ6 ifip loin emin gnd npn13G2 Nx=3    $ matches XQ3

* Q CORE
XQ7_1 emqp rfqp tailq gnd npn13G2 Nx=1 $ same as XQ1
XQ7_2 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_3 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_4 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_5 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_6 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_7 emqp rfqp tailq gnd npn13G2 Nx=1
XQ7_8 emqp rfqp tailq gnd npn13G2 Nx=1
XQ8_1 emqn rfqn tailq gnd npn13G2 Nx=1 $ same as XQ1
XQ8_2 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_3 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_4 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_5 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_6 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_7 emqn rfqn tailq gnd npn13G2 Nx=1
XQ8_8 emqn rfqn tailq gnd npn13G2 Nx=1
XQ9 ifqp loqp emqp gnd npn13G2 Nx=3    $ same as XQ3
XQ10 ifqn loqn emqp gnd npn13G2 Nx=3   $ same as XQ3
XQ11 ifqn loqp emqn gnd npn13G2 Nx=3   $ same as XQ3
XQ12 ifqp loqn emqn gnd npn13G2 Nx=3   $ same as XQ3

* IF LOADS
XRLIP vcc ifip gnd rppd w=4u l=4.4u b=0       $ 300 ohm, 0.45 V drop at 1.5 mA
XRLIN vcc ifin gnd rppd w=4u l=4.4u b=0       $ matches XRLIP
XRLQP vcc ifqp gnd rppd w=4u l=4.4u b=0       $ matches XRLIP
XRLQN vcc ifqn gnd rppd w=4u l=4.4u b=0       $ matches XRLIP

.ends iq_mixer_core
