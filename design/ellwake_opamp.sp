* Two-stage folded-cascode opamp
.subckt ellwake_opamp inp inn outp outn cmc pd vbp vbpc vbn vbnc vdd vss

* input pair
XMtail tail vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6.12p ad=5.44p ps=41.4u pd=35.4u $ eight unit sources, 40 uA
* Each body sits on the common source, so the pair needs no more than about 0.45 V over inputs near 0.2 V.
XMin1 fold1 inp tail tail sg13_lv_pmos w=192u l=1u ng=16 as=34.68p ad=32.64p ps=209.8u pd=197.4u $ deep weak inversion for gm, 192 um2 against flicker noise and offset
XMin2 fold2 inn tail tail sg13_lv_pmos w=192u l=1u ng=16 as=34.68p ad=32.64p ps=209.8u pd=197.4u $ matches XMin1
* The guard pair takes over the tail when both inputs rise near vbp, so the folding sinks never go
* unfed. Without it a follower connection, such as the master in reset, latches with its outputs at vdd.
XMguard1 fold1 vbp tail tail sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=4.08p ps=31.7u pd=25.4u $ a quarter of the pair, off by 0.4 V in normal use
XMguard2 fold2 vbp tail tail sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=4.08p ps=31.7u pd=25.4u $ matches XMguard1

* folding sinks and nMOS cascodes
* Each sink is a stack of four 1 um devices, which acts as one 4 um device of four times the gate
* area but keeps the mirror ratio to the 1 um bias unit. A single 4 um device on vbn carries 0.73 to
* 1.31 times its W/L share over the corners.
XMsink1a fold1 vbn sink1a vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ four in series, six unit sinks, 30 uA
XMsink1b sink1a vbn sink1b vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ stack of XMsink1a
XMsink1c sink1b vbn sink1c vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ stack of XMsink1a
XMsink1d sink1c vbn vss vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ stack of XMsink1a
XMsink2a fold2 vbn sink2a vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ matches XMsink1a
XMsink2b sink2a vbn sink2b vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ matches XMsink1b
XMsink2c sink2b vbn sink2c vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ matches XMsink1c
XMsink2d sink2c vbn vss vss sg13_lv_nmos w=48u l=1u ng=12 as=8.84p ad=8.16p ps=56.42u pd=52.08u $ matches XMsink1d
XMcasn1 first1 vbnc fold1 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.02p ad=0.68p ps=7.4u pd=4.7u $ 10 uA at low Vds
XMcasn2 first2 vbnc fold2 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.02p ad=0.68p ps=7.4u pd=4.7u $ matches XMcasn1

* top sources, set by the common-mode loop, and pMOS cascodes
XMtop1 top1 cmc vdd vdd sg13_lv_pmos w=8u l=1.5u ng=2 as=2.04p ad=1.36p ps=14.4u pd=8.7u $ four CMFB diodes, 10 uA, long for less flicker current
XMtop2 top2 cmc vdd vdd sg13_lv_pmos w=8u l=1.5u ng=2 as=2.04p ad=1.36p ps=14.4u pd=8.7u $ matches XMtop1
XMcasp1 first1 vbpc top1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=14.4u pd=8.7u $ 10 uA at low Vsd
XMcasp2 first2 vbpc top2 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=14.4u pd=8.7u $ matches XMcasp1

* common-source second stage
XMcs1 outp first1 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.36p ps=13.7u pd=10.7u $ about 1.2 mS at 55 uA
XMcs2 outn first2 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.36p ps=13.7u pd=10.7u $ matches XMcs1
XMload1 outp vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=11 as=8.16p ad=7.48p ps=55.4u pd=50.4u $ eleven unit sources, 55 uA
XMload2 outn vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=11 as=8.16p ad=7.48p ps=55.4u pd=50.4u $ matches XMload1

* Miller compensation
XCc1 first1 zero1 cap_cmim w=44u l=44u $ 3 pF sets the GBW near 25 MHz
XRz1 zero1 outp vss rppd w=0.5u l=6u b=0 $ 3.3 kOhm puts the zero near 35 MHz, whose lead holds the follower margin
XCc2 first2 zero2 cap_cmim w=44u l=44u $ matches XCc1
XRz2 zero2 outn vss rppd w=0.5u l=6u b=0 $ matches XRz1

* power-down clamps
XMoff1 first1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the second stage off
XMoff2 first2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the second stage off

.ends
