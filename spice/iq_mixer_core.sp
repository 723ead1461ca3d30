.subckt iq_mixer_core ifip ifin ifqp ifqn loip loin loqp loqn rfip rfin rfqp rfqn taili tailq gnd

* I CORE
XQ1 emip rfip taili gnd npn13G2 Nx=4   $ 1.5 mA at 0.38 mA per emitter, low Vbe lifts the tail node
XQ2 emin rfin taili gnd npn13G2 Nx=4   $ matches XQ1
XQ3 ifip loip emip gnd npn13G2 Nx=2    $ 1.5 mA when on, half the emitter resistance of Nx=1 sharpens switching
XQ4 ifin loin emip gnd npn13G2 Nx=2    $ matches XQ3
XQ5 ifin loip emin gnd npn13G2 Nx=2    $ matches XQ3
XQ6 ifip loin emin gnd npn13G2 Nx=2    $ matches XQ3

* Q CORE
XQ7 emqp rfqp tailq gnd npn13G2 Nx=4   $ same as XQ1
XQ8 emqn rfqn tailq gnd npn13G2 Nx=4   $ same as XQ1
XQ9 ifqp loqp emqp gnd npn13G2 Nx=2    $ same as XQ3
XQ10 ifqn loqn emqp gnd npn13G2 Nx=2   $ same as XQ3
XQ11 ifqn loqp emqn gnd npn13G2 Nx=2   $ same as XQ3
XQ12 ifqp loqn emqn gnd npn13G2 Nx=2   $ same as XQ3

.ends iq_mixer_core
