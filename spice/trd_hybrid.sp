.subckt trd_hybrid in loi loq trim0 trim1 trim2 vddd gnd

* PORT COUPLING
XCIN in a0 cap_cmim w=18.2u l=18.2u                              $ 500 fF, 11 ohm at 30 GHz against the 50 ohm port
XCINP in gnd cparasitic c=4.8f                                   $ bottom plate, on the buffer side
XCQ loq b0 cap_cmim w=18.2u l=18.2u                              $ same as XCIN
XCQP loq gnd cparasitic c=4.8f                                   $ bottom plate, on the mixer side
XCI loi b5 cap_cmim w=18.2u l=18.2u                              $ same as XCQ, so the I and Q loads match
XCIP loi gnd cparasitic c=4.8f                                   $ same as XCQP

* TERMINATIONS
XRISO a5 gnd gnd rppd w=8u l=1.27u b=0                           $ 50 ohm, 8 um wide for the port current, holds line 1 at 0 V
XRQ b0 gnd gnd rppd w=8u l=1.27u b=0                             $ same as XRISO, holds line 2 at 0 V
XRI b5 gnd gnd rppd w=8u l=1.27u b=0                             $ same as XRISO

* COUPLED COILS
* Each cell is 16.5 deg of line at Ze 165.9 ohm and Zo 95.3 ohm, so L = 199.5 pH
* and M = 53.9 pH. The cells are loaded at their centres, hence the half coils at
* both ends.
LA1 a0 ra1 99.75p                                                $ half cell
RA1 ra1 a1 1.567                                                 $ Q 12 at 30 GHz
LB1 b0 rb1 99.75p                                                $ same as LA1
RB1 rb1 b1 1.567                                                 $ same as RA1
KAB1 LA1 LB1 0.2703                                              $ M / L
LA2 a1 ra2 199.50p                                               $ full cell
RA2 ra2 a2 3.134                                                 $ Q 12 at 30 GHz
LB2 b1 rb2 199.50p                                               $ same as LA2
RB2 rb2 b2 3.134                                                 $ same as RA2
KAB2 LA2 LB2 0.2703                                              $ M / L
LA3 a2 ra3 199.50p                                               $ full cell
RA3 ra3 a3 3.134                                                 $ Q 12 at 30 GHz
LB3 b2 rb3 199.50p                                               $ same as LA3
RB3 rb3 b3 3.134                                                 $ same as RA3
KAB3 LA3 LB3 0.2703                                              $ M / L
LA4 a3 ra4 199.50p                                               $ full cell
RA4 ra4 a4 3.134                                                 $ Q 12 at 30 GHz
LB4 b3 rb4 199.50p                                               $ same as LA4
RB4 rb4 b4 3.134                                                 $ same as RA4
KAB4 LA4 LB4 0.2703                                              $ M / L
LA5 a4 ra5 99.75p                                                $ half cell
RA5 ra5 a5 1.567                                                 $ Q 12 at 30 GHz
LB5 b4 rb5 99.75p                                                $ same as LA5
RB5 rb5 b5 1.567                                                 $ same as RA5
KAB5 LA5 LB5 0.2703                                              $ M / L

* CELL 1
* The bank, the plates and XCEA1 make up the even-mode load of 17 fF a line
* (9.2 fF of line and Ce of 7.9 fF). Most of it is the bank's switch nodes.
XCEA1 a1 gnd cap_cmim w=1.16u l=1.16u                            $ 2.2 fF, what the allowance leaves
XCEB1 b1 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA1
XCSA1 a1 b1 cap_cmim w=5.65u l=5.65u                             $ half of 97.8 fF fixed Cs, bank and line coupling make up 112 fF
XCSAP1 b1 gnd cparasitic c=1.09f                                 $ bottom plate on line 2
XCSB1 b1 a1 cap_cmim w=5.65u l=5.65u                             $ same as XCSA1, facing the other way
XCSBP1 a1 gnd cparasitic c=1.09f                                 $ bottom plate on line 1
XCTA10 a1 sa10 cap_cmim w=2.53u l=2.53u                          $ LSB, 10.0 fF gives a 2.9 fF step
XCTAP10 sa10 gnd cparasitic c=0.51f                              $ bottom plate on the switch node
XCTB10 b1 sb10 cap_cmim w=2.53u l=2.53u                          $ same as XCTA10, so both lines see the same load
XCTBP10 sb10 gnd cparasitic c=0.51f                              $ bottom plate on the switch node
XMT10 sa10 gt10 sb10 gnd sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ on-state Q 17 at tt, wider loads the lines more
XRTG10 t0p gt10 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA10 t0n sa10 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB10 t0n sb10 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XCTA11 a1 sa11 cap_cmim w=3.50u l=3.50u                          $ bit 1, 18.9 fF gives a 5.6 fF step
XCTAP11 sa11 gnd cparasitic c=0.67f                              $ bottom plate on the switch node
XCTB11 b1 sb11 cap_cmim w=3.50u l=3.50u                          $ same as XCTA11, so both lines see the same load
XCTBP11 sb11 gnd cparasitic c=0.67f                              $ bottom plate on the switch node
XMT11 sa11 gt11 sb11 gnd sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ on-state Q 14 at tt, wider loads the lines more
XRTG11 t1p gt11 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA11 t1n sa11 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB11 t1n sb11 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XCTA12 a1 sa12 cap_cmim w=4.90u l=4.90u                          $ MSB, 36.8 fF gives a 11.6 fF step
XCTAP12 sa12 gnd cparasitic c=0.94f                              $ bottom plate on the switch node
XCTB12 b1 sb12 cap_cmim w=4.90u l=4.90u                          $ same as XCTA12, so both lines see the same load
XCTBP12 sb12 gnd cparasitic c=0.94f                              $ bottom plate on the switch node
XMT12 sa12 gt12 sb12 gnd sg13_lv_nmos w=28.8u l=0.13u ng=4 as=7.632p ad=5.472p ps=45.32u pd=30.32u $ on-state Q 13 at tt, wider loads the lines more
XRTG12 t2p gt12 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, the gate follows the LO
XRTA12 t2n sa12 gnd rppd w=0.5u l=20u b=0                        $ 10 kohm, off switch sits at vddd
XRTB12 t2n sb12 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA12

* CELL 2
* Every cell carries the same fixed Cs. With the extracted mixer cores that puts
* the trim range's middle between the ss_hot and ff_cold quadrature, allowing for
* the range reaching further down than up.
XCEA2 a2 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA1
XCEB2 b2 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA2
XCSA2 a2 b2 cap_cmim w=5.65u l=5.65u                             $ half of 97.8 fF fixed Cs, bank and line coupling make up 112 fF
XCSAP2 b2 gnd cparasitic c=1.09f                                 $ bottom plate on line 2
XCSB2 b2 a2 cap_cmim w=5.65u l=5.65u                             $ same as XCSA2, facing the other way
XCSBP2 a2 gnd cparasitic c=1.09f                                 $ bottom plate on line 1
* The bits of cells 2 and 4 take the complements, so the total Cs holds and
* the code moves the quadrature to first order.
XCTA20 a2 sa20 cap_cmim w=2.53u l=2.53u                          $ same as XCTA10
XCTAP20 sa20 gnd cparasitic c=0.51f                              $ same as XCTAP10
XCTB20 b2 sb20 cap_cmim w=2.53u l=2.53u                          $ same as XCTB10
XCTBP20 sb20 gnd cparasitic c=0.51f                              $ same as XCTBP10
XMT20 sa20 gt20 sb20 gnd sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ same as XMT10
XRTG20 t0n gt20 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG10
XRTA20 t0p sa20 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XRTB20 t0p sb20 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB10
XCTA21 a2 sa21 cap_cmim w=3.50u l=3.50u                          $ same as XCTA11
XCTAP21 sa21 gnd cparasitic c=0.67f                              $ same as XCTAP11
XCTB21 b2 sb21 cap_cmim w=3.50u l=3.50u                          $ same as XCTB11
XCTBP21 sb21 gnd cparasitic c=0.67f                              $ same as XCTBP11
XMT21 sa21 gt21 sb21 gnd sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ same as XMT11
XRTG21 t1n gt21 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG11
XRTA21 t1p sa21 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XRTB21 t1p sb21 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB11
XCTA22 a2 sa22 cap_cmim w=4.90u l=4.90u                          $ same as XCTA12
XCTAP22 sa22 gnd cparasitic c=0.94f                              $ same as XCTAP12
XCTB22 b2 sb22 cap_cmim w=4.90u l=4.90u                          $ same as XCTB12
XCTBP22 sb22 gnd cparasitic c=0.94f                              $ same as XCTBP12
XMT22 sa22 gt22 sb22 gnd sg13_lv_nmos w=28.8u l=0.13u ng=4 as=7.632p ad=5.472p ps=45.32u pd=30.32u $ same as XMT12
XRTG22 t2n gt22 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG12
XRTA22 t2p sa22 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA12
XRTB22 t2p sb22 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB12

* CELL 3
XCEA3 a3 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA1
XCEB3 b3 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA3
XCSA3 a3 b3 cap_cmim w=5.65u l=5.65u                             $ half of 97.8 fF fixed Cs, bank and line coupling make up 112 fF
XCSAP3 b3 gnd cparasitic c=1.09f                                 $ bottom plate on line 2
XCSB3 b3 a3 cap_cmim w=5.65u l=5.65u                             $ same as XCSA3, facing the other way
XCSBP3 a3 gnd cparasitic c=1.09f                                 $ bottom plate on line 1
XCTA30 a3 sa30 cap_cmim w=2.53u l=2.53u                          $ same as XCTA10
XCTAP30 sa30 gnd cparasitic c=0.51f                              $ same as XCTAP10
XCTB30 b3 sb30 cap_cmim w=2.53u l=2.53u                          $ same as XCTB10
XCTBP30 sb30 gnd cparasitic c=0.51f                              $ same as XCTBP10
XMT30 sa30 gt30 sb30 gnd sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ same as XMT10
XRTG30 t0p gt30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG10
XRTA30 t0n sa30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XRTB30 t0n sb30 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB10
XCTA31 a3 sa31 cap_cmim w=3.50u l=3.50u                          $ same as XCTA11
XCTAP31 sa31 gnd cparasitic c=0.67f                              $ same as XCTAP11
XCTB31 b3 sb31 cap_cmim w=3.50u l=3.50u                          $ same as XCTB11
XCTBP31 sb31 gnd cparasitic c=0.67f                              $ same as XCTBP11
XMT31 sa31 gt31 sb31 gnd sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ same as XMT11
XRTG31 t1p gt31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG11
XRTA31 t1n sa31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XRTB31 t1n sb31 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB11
XCTA32 a3 sa32 cap_cmim w=4.90u l=4.90u                          $ same as XCTA12
XCTAP32 sa32 gnd cparasitic c=0.94f                              $ same as XCTAP12
XCTB32 b3 sb32 cap_cmim w=4.90u l=4.90u                          $ same as XCTB12
XCTBP32 sb32 gnd cparasitic c=0.94f                              $ same as XCTBP12
XMT32 sa32 gt32 sb32 gnd sg13_lv_nmos w=28.8u l=0.13u ng=4 as=7.632p ad=5.472p ps=45.32u pd=30.32u $ same as XMT12
XRTG32 t2p gt32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG12
XRTA32 t2n sa32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA12
XRTB32 t2n sb32 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB12

* CELL 4
XCEA4 a4 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA1
XCEB4 b4 gnd cap_cmim w=1.16u l=1.16u                            $ same as XCEA4
XCSA4 a4 b4 cap_cmim w=5.65u l=5.65u                             $ half of 97.8 fF fixed Cs, bank and line coupling make up 112 fF
XCSAP4 b4 gnd cparasitic c=1.09f                                 $ bottom plate on line 2
XCSB4 b4 a4 cap_cmim w=5.65u l=5.65u                             $ same as XCSA4, facing the other way
XCSBP4 a4 gnd cparasitic c=1.09f                                 $ bottom plate on line 1
XCTA40 a4 sa40 cap_cmim w=2.53u l=2.53u                          $ same as XCTA10
XCTAP40 sa40 gnd cparasitic c=0.51f                              $ same as XCTAP10
XCTB40 b4 sb40 cap_cmim w=2.53u l=2.53u                          $ same as XCTB10
XCTBP40 sb40 gnd cparasitic c=0.51f                              $ same as XCTBP10
XMT40 sa40 gt40 sb40 gnd sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ same as XMT10
XRTG40 t0n gt40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG10
XRTA40 t0p sa40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA10
XRTB40 t0p sb40 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB10
XCTA41 a4 sa41 cap_cmim w=3.50u l=3.50u                          $ same as XCTA11
XCTAP41 sa41 gnd cparasitic c=0.67f                              $ same as XCTAP11
XCTB41 b4 sb41 cap_cmim w=3.50u l=3.50u                          $ same as XCTB11
XCTBP41 sb41 gnd cparasitic c=0.67f                              $ same as XCTBP11
XMT41 sa41 gt41 sb41 gnd sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ same as XMT11
XRTG41 t1n gt41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTG11
XRTA41 t1p sa41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTA11
XRTB41 t1p sb41 gnd rppd w=0.5u l=20u b=0                        $ same as XRTB11
XCTA42 a4 sa42 cap_cmim w=4.90u l=4.90u                          $ same as XCTA12
XCTAP42 sa42 gnd cparasitic c=0.94f                              $ same as XCTAP12
XCTB42 b4 sb42 cap_cmim w=4.90u l=4.90u                          $ same as XCTB12
XCTBP42 sb42 gnd cparasitic c=0.94f                              $ same as XCTBP12
XMT42 sa42 gt42 sb42 gnd sg13_lv_nmos w=28.8u l=0.13u ng=4 as=7.632p ad=5.472p ps=45.32u pd=30.32u $ same as XMT12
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
