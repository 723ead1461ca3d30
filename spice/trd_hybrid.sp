.subckt trd_hybrid in loi loq trim0 trim1 trim2 vddd gnd

* PORT COUPLING
XCIN a0 in cap_cmim w=18.2u l=18.2u                              $ 500 fF, 11 ohm at 30 GHz against the 50 ohm port
XCINP in gnd cparasitic c=4.8f                                   $ bottom plate, on the buffer side
XCQ b0 loq cap_cmim w=18.2u l=18.2u                              $ same as XCIN
XCQP loq gnd cparasitic c=4.8f                                   $ bottom plate, on the mixer side
XCI b5 loi cap_cmim w=18.2u l=18.2u                              $ same as XCQ, so the I and Q loads match
XCIP loi gnd cparasitic c=4.8f                                   $ same as XCQP

* TERMINATIONS
* The coils' loss gives each mode a complex line impedance, so the quadrature
* at 30 GHz moves with the electrical length, which the MIM corner sets
* (+/-3.5 deg at code 4). The isolated port is therefore terminated high.
* The through wave it reflects falls as the line grows longer and opposes
* that slope, which cuts the passive-corner spread to about +/-1 deg.
XRISO a5 gnd gnd rppd w=8u l=3.49u b=0                           $ 122 ohm, mismatched on purpose, holds line 1 at 0 V
XRQ b0 gnd gnd rppd w=8u l=1.27u b=0                             $ 50 ohm, 8 um wide for the port current, holds line 2 at 0 V
XCQB b0 gnd cap_cmim w=4.72u l=4.72u                             $ 34 fF, brings the quadrature back down after XRISO
XRI b5 gnd gnd rppd w=8u l=1.27u b=0                             $ same as XRQ

* COUPLED COILS
* Each cell is designed as 16.5 deg of line at Ze 165.9 ohm and Zo 95.3 ohm (L = 199.5 pH,
* M = 53.9 pH). The coils are 5 % shorter than that and every fixed Cs 5 % smaller, which
* moves the split's peak from the fast towards the slow MIM corner. The MIM term then
* opposes the output terminations' rppd term (-0.19 dB at res wcs) at ss and ff instead of
* adding to it. The cells are loaded at their centres, hence the half coils at both ends.
LA1 a0 ra1 94.76p                                                $ half cell, 5 % short to move the split's peak
RA1 ra1 a1 1.489                                                 $ Q 12 at 30 GHz
LB1 b0 rb1 94.76p                                                $ same as LA1
RB1 rb1 b1 1.489                                                 $ same as RA1
KAB1 LA1 LB1 0.2703                                              $ M / L
LA2 a1 ra2 189.5p                                                $ full cell, 5 % short like LA1
RA2 ra2 a2 2.977                                                 $ Q 12 at 30 GHz
LB2 b1 rb2 189.5p                                                $ same as LA2
RB2 rb2 b2 2.977                                                 $ same as RA2
KAB2 LA2 LB2 0.2703                                              $ M / L
LA3 a2 ra3 189.5p                                                $ full cell, 5 % short like LA1
RA3 ra3 a3 2.977                                                 $ Q 12 at 30 GHz
LB3 b2 rb3 189.5p                                                $ same as LA3
RB3 rb3 b3 2.977                                                 $ same as RA3
KAB3 LA3 LB3 0.2703                                              $ M / L
LA4 a3 ra4 189.5p                                                $ full cell, 5 % short like LA1
RA4 ra4 a4 2.977                                                 $ Q 12 at 30 GHz
LB4 b3 rb4 189.5p                                                $ same as LA4
RB4 rb4 b4 2.977                                                 $ same as RA4
KAB4 LA4 LB4 0.2703                                              $ M / L
LA5 a4 ra5 94.76p                                                $ half cell, 5 % short like LA1
RA5 ra5 a5 1.489                                                 $ Q 12 at 30 GHz
LB5 b4 rb5 94.76p                                                $ same as LA5
RB5 rb5 b5 1.489                                                 $ same as RA5
KAB5 LA5 LB5 0.2703                                              $ M / L

* CELL 1
* In every bit cells 3 and 4 carry the same fF less bank than cells 2 and 1, so cells 1
* and 3 still switch the same total Cs as cells 2 and 4 and the total Cs holds over the
* code. Taking the bank from the isolated end flattens the split over the code, which the
* shorter coils steepen (about 0.3 dB at ff_cold, now 0.16 dB), and loads no cell more in
* the even mode.
XCEA1 a1 gnd cap_cmim w=1.14u l=1.14u                            $ 2.1 fF, the smallest MIM; the smaller bank leaves room for it
XCEB1 b1 gnd cap_cmim w=1.14u l=1.14u                            $ same as XCEA1
XCSA1 a1 b1 cap_cmim w=5.681u l=5.681u                           $ half of 98.6 fF fixed Cs, 5 % less with the coils
XCSAP1 b1 gnd cparasitic c=1.09f                                 $ bottom plate on line 2
XCSB1 b1 a1 cap_cmim w=5.681u l=5.681u                           $ same as XCSA1, facing the other way
XCSBP1 a1 gnd cparasitic c=1.09f                                 $ bottom plate on line 1
XCTA10 a1 sa10 cap_cmim w=1.91u l=1.91u                          $ LSB, 5.8 fF
XCTAP10 sa10 gnd cparasitic c=0.37f                              $ bottom plate on the switch node
XCTB10 b1 sb10 cap_cmim w=1.91u l=1.91u                          $ same as XCTA10, so both lines see the same load
XCTBP10 sb10 gnd cparasitic c=0.37f                              $ bottom plate on the switch node
XMT10 sa10 gt10 sb10 gnd sg13_lv_nmos w=5.5u l=0.13u ng=3 as=1.32p ad=1.32p ps=8.773u pd=8.773u $ on-state Q 15 at tt, 9 at ss_hot; odd ng keeps drain and source alike
XRTG10 t0p gt10 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA10 t0n sa10 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB10 t0n sb10 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XCTA11 a1 sa11 cap_cmim w=2.62u l=2.62u                          $ bit 1, 10.7 fF
XCTAP11 sa11 gnd cparasitic c=0.50f                              $ bottom plate on the switch node
XCTB11 b1 sb11 cap_cmim w=2.62u l=2.62u                          $ same as XCTA11, so both lines see the same load
XCTBP11 sb11 gnd cparasitic c=0.50f                              $ bottom plate on the switch node
XMT11 sa11 gt11 sb11 gnd sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ on-state Q 15 at tt, 9 at ss_hot; odd ng keeps drain and source alike
XRTG11 t1p gt11 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA11 t1n sa11 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB11 t1n sb11 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XCTA12 a1 sa12 cap_cmim w=3.83u l=3.83u                          $ MSB, 22.6 fF
XCTAP12 sa12 gnd cparasitic c=0.74f                              $ bottom plate on the switch node
XCTB12 b1 sb12 cap_cmim w=3.83u l=3.83u                          $ same as XCTA12, so both lines see the same load
XCTBP12 sb12 gnd cparasitic c=0.74f                              $ bottom plate on the switch node
XMT12 sa12 gt12 sb12 gnd sg13_lv_nmos w=27.2u l=0.13u ng=11 as=5.539p ad=5.539p ps=34.15u pd=34.15u $ on-state Q 20 at tt, 12 at ss_hot; widest per fF, since the MSB's loss moves the split most
XRTG12 t2p gt12 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA12 t2n sa12 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB12 t2n sb12 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA12

* CELL 2
* The bits of cells 2 and 4 take the complements, so the total Cs holds and
* the code moves the quadrature to first order. The inner cells carry no Ce:
* their switch nodes fill the even-mode allowance, and 2.1 fF more on each
* pulls the split 0.3 dB down.
XCSA2 a2 b2 cap_cmim w=6.048u l=6.048u                            $ half of 111.7 fF fixed Cs, 5 % less with the coils and re-centred with cell 3
XCSAP2 b2 gnd cparasitic c=1.21f                                 $ bottom plate on line 2
XCSB2 b2 a2 cap_cmim w=6.048u l=6.048u                            $ same as XCSA2, facing the other way
XCSBP2 a2 gnd cparasitic c=1.21f                                 $ bottom plate on line 1
XCTA20 a2 sa20 cap_cmim w=2.62u l=2.62u                          $ LSB, 10.7 fF
XCTAP20 sa20 gnd cparasitic c=0.50f                              $ bottom plate on the switch node
XCTB20 b2 sb20 cap_cmim w=2.62u l=2.62u                          $ same as XCTA20, so both lines see the same load
XCTBP20 sb20 gnd cparasitic c=0.50f                              $ bottom plate on the switch node
XMT20 sa20 gt20 sb20 gnd sg13_lv_nmos w=10.3u l=0.13u ng=5 as=2.266p ad=2.266p ps=14.56u pd=14.56u $ on-state Q 15 at tt, 9 at ss_hot; odd ng keeps drain and source alike
XRTG20 t0n gt20 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA20 t0p sa20 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB20 t0p sb20 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA20
XCTA21 a2 sa21 cap_cmim w=3.58u l=3.58u                          $ bit 1, 19.8 fF
XCTAP21 sa21 gnd cparasitic c=0.69f                              $ bottom plate on the switch node
XCTB21 b2 sb21 cap_cmim w=3.58u l=3.58u                          $ same as XCTA21, so both lines see the same load
XCTBP21 sb21 gnd cparasitic c=0.69f                              $ bottom plate on the switch node
XMT21 sa21 gt21 sb21 gnd sg13_lv_nmos w=18.7u l=0.13u ng=7 as=3.954p ad=3.954p ps=24.33u pd=24.33u $ on-state Q 16 at tt, 9 at ss_hot; odd ng keeps drain and source alike
XRTG21 t1n gt21 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA21 t1p sa21 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB21 t1p sb21 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA21
XCTA22 a2 sa22 cap_cmim w=5.23u l=5.23u                          $ MSB, 41.9 fF
XCTAP22 sa22 gnd cparasitic c=1.00f                              $ bottom plate on the switch node
XCTB22 b2 sb22 cap_cmim w=5.23u l=5.23u                          $ same as XCTA22, so both lines see the same load
XCTBP22 sb22 gnd cparasitic c=1.00f                              $ bottom plate on the switch node
XMT22 sa22 gt22 sb22 gnd sg13_lv_nmos w=50.9u l=0.13u ng=21 as=10.03p ad=10.03p ps=61.6u pd=61.6u $ on-state Q 20 at tt, 12 at ss_hot; widest per fF, since the MSB's loss moves the split most
XRTG22 t2n gt22 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA22 t2p sa22 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB22 t2p sb22 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA22

* CELL 3
* Cell 3 carries 32.4 fF less fixed Cs than cell 2. That moves the whole code
* curve down by about 0.3 deg per fF of difference and centres code 4 at tt.
* Moving the inner cells loads the end cells' split least.
XCSA3 a3 b3 cap_cmim w=5.087u l=5.087u                            $ half of 79.3 fF fixed Cs, 5 % less with the coils and re-centred with cell 2
XCSAP3 b3 gnd cparasitic c=0.89f                                 $ bottom plate on line 2
XCSB3 b3 a3 cap_cmim w=5.087u l=5.087u                            $ same as XCSA3, facing the other way
XCSBP3 a3 gnd cparasitic c=0.89f                                 $ bottom plate on line 1
XCTA30 a3 sa30 cap_cmim w=2.472u l=2.472u                        $ LSB, 9.6 fF, the same 1.2 fF less as XCTA40
XCTAP30 sa30 gnd cparasitic c=0.47f                              $ bottom plate on the switch node
XCTB30 b3 sb30 cap_cmim w=2.472u l=2.472u                        $ same as XCTA30, so both lines see the same load
XCTBP30 sb30 gnd cparasitic c=0.47f                              $ bottom plate on the switch node
XMT30 sa30 gt30 sb30 gnd sg13_lv_nmos w=10.3u l=0.13u ng=5 as=2.266p ad=2.266p ps=14.56u pd=14.56u $ same as XMT20
XRTG30 t0p gt30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG20
XRTA30 t0n sa30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA20
XRTB30 t0n sb30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB20
XCTA31 a3 sa31 cap_cmim w=3.378u l=3.378u                        $ bit 1, 17.7 fF, the same 2.1 fF less as XCTA41
XCTAP31 sa31 gnd cparasitic c=0.65f                              $ bottom plate on the switch node
XCTB31 b3 sb31 cap_cmim w=3.378u l=3.378u                        $ same as XCTA31, so both lines see the same load
XCTBP31 sb31 gnd cparasitic c=0.65f                              $ bottom plate on the switch node
XMT31 sa31 gt31 sb31 gnd sg13_lv_nmos w=18.7u l=0.13u ng=7 as=3.954p ad=3.954p ps=24.33u pd=24.33u $ same as XMT21
XRTG31 t1p gt31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG21
XRTA31 t1n sa31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA21
XRTB31 t1n sb31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB21
XCTA32 a3 sa32 cap_cmim w=4.937u l=4.937u                        $ MSB, 37.3 fF, the same 4.5 fF less as XCTA42
XCTAP32 sa32 gnd cparasitic c=0.94f                              $ bottom plate on the switch node
XCTB32 b3 sb32 cap_cmim w=4.937u l=4.937u                        $ same as XCTA32, so both lines see the same load
XCTBP32 sb32 gnd cparasitic c=0.94f                              $ bottom plate on the switch node
XMT32 sa32 gt32 sb32 gnd sg13_lv_nmos w=50.9u l=0.13u ng=21 as=10.03p ad=10.03p ps=61.6u pd=61.6u $ same as XMT22
XRTG32 t2p gt32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG22
XRTA32 t2n sa32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA22
XRTB32 t2n sb32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB22

* CELL 4
* Cell 4 carries 35.8 fF more fixed Cs than cell 1. At tt it hardly moves the
* quadrature, but it narrows the corner spread (about 0.4 deg per 10 fF) and
* lifts the split (0.17 dB per 10 fF), which the high isolation termination
* pulls down.
XCEA4 a4 gnd cap_cmim w=1.324u l=1.324u                          $ 2.8 fF, 5 % less with the Cs, sets the match and split at the isolated end
XCEB4 b4 gnd cap_cmim w=1.324u l=1.324u                          $ same as XCEA4
XCSA4 a4 b4 cap_cmim w=6.639u l=6.639u                           $ half of 134.4 fF fixed Cs, 0.95 of 133.0 fF and 8 fF more to lift the split
XCSAP4 b4 gnd cparasitic c=1.45f                                 $ bottom plate on line 2
XCSB4 b4 a4 cap_cmim w=6.639u l=6.639u                            $ same as XCSA4, facing the other way
XCSBP4 a4 gnd cparasitic c=1.45f                                 $ bottom plate on line 1
XCTA40 a4 sa40 cap_cmim w=1.703u l=1.703u                        $ LSB, 4.6 fF, 20 % less to flatten the split over the code
XCTAP40 sa40 gnd cparasitic c=0.33f                              $ bottom plate on the switch node
XCTB40 b4 sb40 cap_cmim w=1.703u l=1.703u                        $ same as XCTA40, so both lines see the same load
XCTBP40 sb40 gnd cparasitic c=0.33f                              $ bottom plate on the switch node
XMT40 sa40 gt40 sb40 gnd sg13_lv_nmos w=5.5u l=0.13u ng=3 as=1.32p ad=1.32p ps=8.773u pd=8.773u $ same as XMT10
XRTG40 t0n gt40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG10
XRTA40 t0p sa40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XRTB40 t0p sb40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB10
XCTA41 a4 sa41 cap_cmim w=2.338u l=2.338u                        $ bit 1, 8.6 fF, same cut as XCTA40
XCTAP41 sa41 gnd cparasitic c=0.45f                              $ bottom plate on the switch node
XCTB41 b4 sb41 cap_cmim w=2.338u l=2.338u                        $ same as XCTA41, so both lines see the same load
XCTBP41 sb41 gnd cparasitic c=0.45f                              $ bottom plate on the switch node
XMT41 sa41 gt41 sb41 gnd sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ same as XMT11
XRTG41 t1n gt41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG11
XRTA41 t1p sa41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XRTB41 t1p sb41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB11
XCTA42 a4 sa42 cap_cmim w=3.420u l=3.420u                        $ MSB, 18.1 fF, same cut as XCTA40
XCTAP42 sa42 gnd cparasitic c=0.66f                              $ bottom plate on the switch node
XCTB42 b4 sb42 cap_cmim w=3.420u l=3.420u                        $ same as XCTA42, so both lines see the same load
XCTBP42 sb42 gnd cparasitic c=0.66f                              $ bottom plate on the switch node
XMT42 sa42 gt42 sb42 gnd sg13_lv_nmos w=27.2u l=0.13u ng=11 as=5.539p ad=5.539p ps=34.15u pd=34.15u $ same as XMT12
XRTG42 t2n gt42 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG12
XRTA42 t2p sa42 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA12
XRTB42 t2p sb42 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB12

* BIT INVERTERS
XMIN0 t0n trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ near minimum, loads carry no DC current
XMIP0 t0n trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ twice the nMOS for the weaker holes
XMON0 t0p t0n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XMIN0
XMOP0 t0p t0n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ same as XMIP0
XMIN1 t1n trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XMIN0
XMIP1 t1n trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ same as XMIP0
XMON1 t1p t1n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XMIN0
XMOP1 t1p t1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ same as XMIP0
XMIN2 t2n trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XMIN0
XMIP2 t2n trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ same as XMIP0
XMON2 t2p t2n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XMIN0
XMOP2 t2p t2n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ same as XMIP0

.ends trd_hybrid
