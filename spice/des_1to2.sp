* des_1to2
.subckt des_1to2 d ck q1 q0 vdd vss

* DATA INPUT
* One inverter delays d by about 6 ps, which sets the capture edges at the middle of the bit
* for the spread of slicer delays between 20 mV and 250 mV inputs. The flops hold the
* complement and an inverter on each restores it before the release.
Nninput inverted d vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                      $ two fins of load on the latch output
Npinput inverted d vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                      $ equal to the n device

* CAPTURE ON THE RISING EDGE
Nprise1 rises1 inverted vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                 $ series pair, follows the input within the low phase at ss
Nprise2 risea ck rises1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ same as its series partner
Nnrise1 risea inverted vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                  $ single device, weaker than the p stack
Nprise3 riseb ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                        $ precharge has the whole low phase
Nnrise2 riseb risea rises2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                  $ series pair, evaluates early in the high phase
Nnrise3 rises2 ck vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                       $ same as its series partner
Nprise4 risex riseb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ matches the n stack below
Nnrise4 risex ck rises3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ series pair, one output inverter of load
Nnrise5 rises3 riseb vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Nprise5 rising_inverted risex vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}           $ drives one restoring inverter
Nnrise6 rising_inverted risex vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}           $ equal rise and fall

* CAPTURE ON THE FALLING EDGE
Nnfall1 falls1 inverted vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                 $ series pair, follows the input within the high phase at ss
Nnfall2 falla ck falls1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ same as its series partner
Npfall1 falla inverted vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                  $ single device, weaker than the n stack
Nnfall3 fallb ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                        $ predischarge has the whole high phase
Npfall2 fallb falla falls2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                  $ series pair, evaluates early in the low phase
Npfall3 falls2 ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                       $ same as its series partner
Nnfall4 fallx fallb vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ matches the p stack above
Npfall4 fallx ck falls3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ series pair, one output inverter of load
Npfall5 falls3 fallb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Npfall6 falling_inverted fallx vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ drives one restoring inverter
Nnfall5 falling_inverted fallx vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ equal rise and fall

* RESTORE
Nnrestore_rise rising rising_inverted vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ drives one release flop input
Nprestore_rise rising rising_inverted vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ equal to the n device
Nnrestore_fall falling falling_inverted vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one release flop input
Nprestore_fall falling falling_inverted vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ equal to the n device

* RELEASE CLOCK
* The pair leaves on a copy of ck delayed past the rising-edge capture, so the bit taken on
* the falling edge goes out as q0 with the bit that follows it. The delay also centres q1 and
* q0 of the two lines around the des_2to4 capture edge.
Nndelay1 delay1 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                      $ charges the first delay capacitor
Npdelay1 delay1 ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                      $ equal to the n device
Nndelay2 delay2 delay1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                  $ minimum device, slow into the second delay capacitor
Npdelay2 delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                  $ equal to the n device
Nndelay3 delay3 delay2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                  $ restores the edge
Npdelay3 delay3 delay2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                  $ equal to the n device
Nndelay4 ckr delay3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                     $ drives two release flop clocks
Npdelay4 ckr delay3 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                     $ equal to the n device
Cdelay1 delay1 vss {2.0f*cscale}                                                                              $ with the second, about 50 ps of release delay at tt
Cdelay2 delay2 vss {2.0f*cscale}                                                                              $ same as the first

* RELEASE
Npout01 out0s1 falling vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                  $ series pair, follows the input within the low phase at ss
Npout02 out0a ckr out0s1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Nnout01 out0a falling vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                   $ single device, weaker than the p stack
Npout03 out0b ckr vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                       $ precharge has the whole low phase
Nnout02 out0b out0a out0s2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                  $ series pair, evaluates early in the high phase
Nnout03 out0s2 ckr vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                      $ same as its series partner
Npout04 out0x out0b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ matches the n stack below
Nnout04 out0x ckr out0s3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ series pair, one output inverter of load
Nnout05 out0s3 out0b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Npout05 q0 out0x vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                        $ drives two des_2to4 inputs
Nnout06 q0 out0x vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                        $ equal rise and fall
Npout11 out1s1 rising vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                   $ series pair, follows the input within the low phase at ss
Npout12 out1a ckr out1s1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Nnout11 out1a rising vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                    $ single device, weaker than the p stack
Npout13 out1b ckr vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                       $ precharge has the whole low phase
Nnout12 out1b out1a out1s2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                  $ series pair, evaluates early in the high phase
Nnout13 out1s2 ckr vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                      $ same as its series partner
Npout14 out1x out1b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                     $ matches the n stack below
Nnout14 out1x ckr out1s3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ series pair, one output inverter of load
Nnout15 out1s3 out1b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ same as its series partner
Npout15 q1 out1x vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                        $ drives two des_2to4 inputs
Nnout16 q1 out1x vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                        $ equal rise and fall

* WIRES
Crisea risea vss {0.15f*cscale*wscale}
Criseb riseb vss {0.15f*cscale*wscale}
Crisex risex vss {0.15f*cscale*wscale}
Cfalla falla vss {0.15f*cscale*wscale}
Cfallb fallb vss {0.15f*cscale*wscale}
Cfallx fallx vss {0.15f*cscale*wscale}
Cout0a out0a vss {0.15f*cscale*wscale}
Cout0b out0b vss {0.15f*cscale*wscale}
Cout0x out0x vss {0.15f*cscale*wscale}
Cout1a out1a vss {0.15f*cscale*wscale}
Cout1b out1b vss {0.15f*cscale*wscale}
Cout1x out1x vss {0.15f*cscale*wscale}
Cinverted inverted vss {0.15f*cscale*wscale}
Crising_inverted rising_inverted vss {0.15f*cscale*wscale}
Cfalling_inverted falling_inverted vss {0.15f*cscale*wscale}
Crising rising vss {0.15f*cscale*wscale}
Cfalling falling vss {0.15f*cscale*wscale}
Cdelay3 delay3 vss {0.15f*cscale*wscale}
Cckr ckr vss {0.15f*cscale*wscale}
Cq1 q1 vss {0.15f*cscale*wscale}
Cq0 q0 vss {0.15f*cscale*wscale}
.ends
