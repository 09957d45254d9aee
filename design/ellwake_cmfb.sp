* Common-mode feedback amplifier
.subckt ellwake_cmfb outp outn vcm cmc pd vbp vbpc vbn vbnc vdd vss

* power-down control
Xpdinv pd_n pd vdd vss sg13g2_inv_1

* sense divider, half the output common mode
XR1p1 outp sensep1 vss rppd w=0.5u l=40u b=0 $ R1 of 8 segments, about 165 kOhm
XR1p2 sensep1 sensep2 vss rppd w=0.5u l=40u b=0 $ segment
XR1p3 sensep2 sensep3 vss rppd w=0.5u l=40u b=0 $ segment
XR1p4 sensep3 sensep4 vss rppd w=0.5u l=40u b=0 $ segment
XR1p5 sensep4 sensep5 vss rppd w=0.5u l=40u b=0 $ segment
XR1p6 sensep5 sensep6 vss rppd w=0.5u l=40u b=0 $ segment
XR1p7 sensep6 sensep7 vss rppd w=0.5u l=40u b=0 $ segment
XR1p8 sensep7 sense vss rppd w=0.5u l=40u b=0 $ segment
XR1n1 outn sensen1 vss rppd w=0.5u l=40u b=0 $ R1 of 8 segments, about 165 kOhm
XR1n2 sensen1 sensen2 vss rppd w=0.5u l=40u b=0 $ segment
XR1n3 sensen2 sensen3 vss rppd w=0.5u l=40u b=0 $ segment
XR1n4 sensen3 sensen4 vss rppd w=0.5u l=40u b=0 $ segment
XR1n5 sensen4 sensen5 vss rppd w=0.5u l=40u b=0 $ segment
XR1n6 sensen5 sensen6 vss rppd w=0.5u l=40u b=0 $ segment
XR1n7 sensen6 sensen7 vss rppd w=0.5u l=40u b=0 $ segment
XR1n8 sensen7 sense vss rppd w=0.5u l=40u b=0 $ segment
XR2s1 sense senses1 vss rppd w=0.5u l=40u b=0 $ R2 of 4 segments, equal to R1 in parallel
XR2s2 senses1 senses2 vss rppd w=0.5u l=40u b=0 $ segment
XR2s3 senses2 senses3 vss rppd w=0.5u l=40u b=0 $ segment
XR2s4 senses3 sensebot vss rppd w=0.5u l=40u b=0 $ segment
XMsenseoff sensebot pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the divider in power-down
* Feedforward capacitors hold the divider ratio at the loop's crossover against the pair's gate capacitance.
XCf1p outp sense cap_cmim w=8.2u l=8.2u $ 100 fF
XCf1n outn sense cap_cmim w=8.2u l=8.2u $ 100 fF
XCf2s sense vss cap_cmim w=11.5u l=11.5u $ 200 fF less the pair's gate

* reference divider, half of vcm
XRr11 vcm refr1 vss rppd w=0.5u l=40u b=0 $ 4 segments, R1 in parallel
XRr12 refr1 refr2 vss rppd w=0.5u l=40u b=0 $ segment
XRr13 refr2 refr3 vss rppd w=0.5u l=40u b=0 $ segment
XRr14 refr3 ref vss rppd w=0.5u l=40u b=0 $ segment
XRr21 ref refs1 vss rppd w=0.5u l=40u b=0 $ 4 segments, R2
XRr22 refs1 refs2 vss rppd w=0.5u l=40u b=0 $ segment
XRr23 refs2 refs3 vss rppd w=0.5u l=40u b=0 $ segment
XRr24 refs3 refbot vss rppd w=0.5u l=40u b=0 $ segment
XMrefoff refbot pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the divider in power-down
XCref ref vss cap_cmim w=11.5u l=11.5u $ filters vcm noise

* input pair
XMtail tail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=14.4u pd=8.7u $ two unit sources, 10 uA
XMsense foldsense sense tail tail sg13_lv_pmos w=12u l=1u ng=2 as=3.06p ad=2.04p ps=19.4u pd=13.0u $ sets the loop crossover near 3.5 MHz, body on source for headroom
XMref foldref ref tail tail sg13_lv_pmos w=12u l=1u ng=2 as=3.06p ad=2.04p ps=19.4u pd=13.0u $ matches XMsense

* folding sinks and cascodes
* Scale the sinks, the tail and the diode to a quarter of the opamp's sinks, tail and top sources, so
* that the two track over corners. Any mismatch of the currents needed at the opamp's first stage
* appears as an offset of the output common mode, about 5 mV for each 1% of the sink current.
XMsinksensea foldsense vbn sinksensea vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ four in series, a quarter of the opamp's sink
XMsinksenseb sinksensea vbn sinksenseb vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ stack of XMsinksensea
XMsinksensec sinksenseb vbn sinksensec vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ stack of XMsinksensea
XMsinksensed sinksensec vbn vss vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ stack of XMsinksensea
XMsinkrefa foldref vbn sinkrefa vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ matches XMsinksensea
XMsinkrefb sinkrefa vbn sinkrefb vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ matches XMsinksenseb
XMsinkrefc sinkrefb vbn sinkrefc vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ matches XMsinksensec
XMsinkrefd sinkrefc vbn vss vss sg13_lv_nmos w=12u l=1u ng=3 as=2.21p ad=2.04p ps=14.1u pd=13.0u $ matches XMsinksensed
XMcassense cmc vbnc foldsense vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opamp cascode density, 2.5 uA
XMcasref dummy vbnc foldref vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMcassense

* output diodes
* The diode makes cmc a low-impedance node, so the common-mode loop has only the opamps' Miller pole
* as its dominant pole. The opamp's top sources mirror it at four times its current.
XMdiode cmc cmc vdd vdd sg13_lv_pmos w=1.9u l=1.5u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u $ 1.9 um, not 2 um, because the top sources run at lower Vsd
XMdummy dummy dummy vdd vdd sg13_lv_pmos w=1.9u l=1.5u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u $ balances XMdiode

* power-down clamp
XMcmcoff cmc pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the top sources off

.ends
