.subckt vco VC B5 B4 B3 B2 B1 B0 IB P1 N1 P2 N2 VDD VSS

* bias input
XMib IB IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ diode for the 50 uA input, long for matching

* threshold reference
* Most of the ring's current is vgs/R of a wide nmos in weak inversion, so a slow
* corner's higher threshold raises the current. Its vgs falls faster when hot than
* IB's rise lifts it, so the ring slows when hot and the drift tracking steps bands.
XMreplicabias REPLICAFEED IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMreplicaload REPLICAFEED REPLICAFEED VDD VDD sg13_lv_pmos w=16u l=1u ng=4
* Two RC sections low-pass the feed's gate line at about 130 ns to keep the bias
* block's noise above the loop bandwidth out of the ring.
XRfeedfilter1 REPLICAFEED FEEDMIDDLE VSS rppd w=1u l=96u b=0 $ about 25 kohm
XCfeedfilter1 VDD FEEDMIDDLE cap_cmim w=36.5u l=36.5u $ about 2 pF, to vdd under a pmos gate
XRfeedfilter2 FEEDMIDDLE FEEDFILTERED VSS rppd w=1u l=96u b=0
XCfeedfilter2 VDD FEEDFILTERED cap_cmim w=36.5u l=36.5u
XMreplicasource REPLICADRAIN FEEDFILTERED VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ all of IB, sets the drift, long for its flicker
XMreplica REPLICADRAIN REPLICAGATE VSS VSS sg13_lv_nmos w=160u l=0.5u ng=16 $ weak inversion, the vgs follows the threshold
XMfollow PBIAS REPLICADRAIN REPLICAGATE VSS sg13_lv_nmos w=40u l=0.26u ng=8 $ follower onto the replica resistor
XRreplica REPLICAGATE VSS VSS rppd w=4u l=6.4u b=0 $ about 420 ohm, sets the ring's current
XMfollowtail PTAIL REPLICADRAIN TAILREF VSS sg13_lv_nmos w=40u l=0.26u ng=8 $ twin of XMfollow
XRreplicatail TAILREF VSS VSS rppd w=4u l=6.4u b=0

* control voltage to current, one path for the diode feeds and one for the tails
* Tail current tunes the ring most at ss and feed current most at ff, so the two
* gains are set apart. More tail current slows the ring at ff and 125 C, so the
* tail's gain is kept below the feed's there.
XMvc PBIAS VC DEGEN VSS sg13_lv_nmos w=32u l=0.5u ng=4 $ nearly off at VLO at ss
XRvc DEGEN VSS VSS rppd w=4u l=70u b=0 $ about 4.5 kohm, feed gain
XMvctail PTAIL VC DEGENTAIL VSS sg13_lv_nmos w=32u l=0.5u ng=4 $ twin of XMvc
XRvctail DEGENTAIL VSS VSS rppd w=4u l=24u b=0 $ about 1.6 kohm, tail gain, so K follows rppd
XMpbias PBIAS PBIAS VDD VDD sg13_lv_pmos w=128u l=0.26u ng=32 $ wide to keep PBIAS high and XMvc saturated at ss
XMptail PTAIL PTAIL VDD VDD sg13_lv_pmos w=512u l=1.04u ng=128 $ long, the flicker of this pair led the ring's phase noise
XMpn NBIAS PTAIL VDD VDD sg13_lv_pmos w=512u l=1.04u ng=128 $ 1x copy for the tails
XMnbias NBIAS NBIAS VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8 $ its flicker leads the ring's noise

* delay cell 1
XMin1a N1 N2 TAIL1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 $ lmin, the fastest band needs it at ss
XMin1b P1 P2 TAIL1 VSS sg13_lv_nmos w=48u l=0.13u ng=16
XMtail1 TAIL1 NBIAS VSS VSS sg13_lv_nmos w=192u l=0.5u ng=48 $ 6x the reference, wide to stay out of triode at ss
XMcross1a N1 P1 VDD VDD sg13_lv_pmos w=56u l=0.13u ng=16 $ negative conductance
XMcross1b P1 N1 VDD VDD sg13_lv_pmos w=56u l=0.13u ng=16
XMload1a N1 N1 LOAD1 VDD sg13_lv_pmos w=48u l=0.13u ng=16 $ diode load, gm tuned by its current
XMload1b P1 P1 LOAD1 VDD sg13_lv_pmos w=48u l=0.13u ng=16
XMfeed1 LOAD1 PBIAS VDD VDD sg13_lv_pmos w=512u l=0.26u ng=128 $ 4x the reference into the diode pair

* delay cell 2
XMin2a N2 P1 TAIL2 VSS sg13_lv_nmos w=48u l=0.13u ng=16 $ lmin, the fastest band needs it at ss
XMin2b P2 N1 TAIL2 VSS sg13_lv_nmos w=48u l=0.13u ng=16
XMtail2 TAIL2 NBIAS VSS VSS sg13_lv_nmos w=192u l=0.5u ng=48 $ 6x the reference, wide to stay out of triode at ss
XMcross2a N2 P2 VDD VDD sg13_lv_pmos w=56u l=0.13u ng=16 $ negative conductance
XMcross2b P2 N2 VDD VDD sg13_lv_pmos w=56u l=0.13u ng=16
XMload2a N2 N2 LOAD2 VDD sg13_lv_pmos w=48u l=0.13u ng=16 $ diode load, gm tuned by its current
XMload2b P2 P2 LOAD2 VDD sg13_lv_pmos w=48u l=0.13u ng=16
XMfeed2 LOAD2 PBIAS VDD VDD sg13_lv_pmos w=512u l=0.26u ng=128 $ 4x the reference into the diode pair

* fixed load, with the bank, sets the range between the skewed corners

* band bank, binary, bit high puts the capacitor in
* The switches scale with the capacitors in 4.52 um fingers, always an even number, so
* each bit sees the same share of off capacitance in series. The switch nodes' wiring
* does not scale with the bit, so bits 0 to 4 are 13, 9, 5, 2.4 and 1.4 % above binary.
* A bit that is low clamps its switch drain through a gated pmos and an nmos follower
* whose gate is the ring's input diode. The follower conducts only at the bottom of the
* drain's swing, which holds the drain's low point about a threshold below that gate.
XCb0P1 P1 SW0P1 cap_cmim w=1.7u l=7.81u $ 19.9 fF, the LSB
XMs0P1 SW0P1 B0 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=2
XMg0P1 UP0P1 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ off while the bit is high, so no current into the on switch
XMc0P1 UP0P1 IB SW0P1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ short for a fast clamp, scaled with the bit
XCb1P1 P1 SW1P1 cap_cmim w=1.7u l=15.07u
XMs1P1 SW1P1 B1 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=4
XMg1P1 UP1P1 B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc1P1 UP1P1 IB SW1P1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XCb2P1 P1 SW2P1 cap_cmim w=3.4u l=14.48u
XMs2P1 SW2P1 B2 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=8
XMg2P1 UP2P1 B2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc2P1 UP2P1 IB SW2P1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XCb3P1 P1 SW3P1 cap_cmim w=3.4u l=28.27u
XMs3P1 SW3P1 B3 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=16
XMg3P1 UP3P1 B3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMc3P1 UP3P1 IB SW3P1 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XCb4P1 P1 SW4P1 cap_cmim w=6.8u l=27.99u
XMs4P1 SW4P1 B4 VSS VSS sg13_lv_nmos w=144.64u l=0.13u ng=32
XMg4P1 UP4P1 B4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=1
XMc4P1 UP4P1 IB SW4P1 VSS sg13_lv_nmos w=9.6u l=0.13u ng=1
XCb5P1 P1 SW5P1 cap_cmim w=6.8u l=55.22u
XMs5P1 SW5P1 B5 VSS VSS sg13_lv_nmos w=289.28u l=0.13u ng=64
XMg5P1 UP5P1 B5 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=2
XMc5P1 UP5P1 IB SW5P1 VSS sg13_lv_nmos w=19.2u l=0.13u ng=2

XCb0N1 N1 SW0N1 cap_cmim w=1.7u l=7.81u
XMs0N1 SW0N1 B0 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=2
XMg0N1 UP0N1 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc0N1 UP0N1 IB SW0N1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCb1N1 N1 SW1N1 cap_cmim w=1.7u l=15.07u
XMs1N1 SW1N1 B1 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=4
XMg1N1 UP1N1 B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc1N1 UP1N1 IB SW1N1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XCb2N1 N1 SW2N1 cap_cmim w=3.4u l=14.48u
XMs2N1 SW2N1 B2 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=8
XMg2N1 UP2N1 B2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc2N1 UP2N1 IB SW2N1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XCb3N1 N1 SW3N1 cap_cmim w=3.4u l=28.27u
XMs3N1 SW3N1 B3 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=16
XMg3N1 UP3N1 B3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMc3N1 UP3N1 IB SW3N1 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XCb4N1 N1 SW4N1 cap_cmim w=6.8u l=27.99u
XMs4N1 SW4N1 B4 VSS VSS sg13_lv_nmos w=144.64u l=0.13u ng=32
XMg4N1 UP4N1 B4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=1
XMc4N1 UP4N1 IB SW4N1 VSS sg13_lv_nmos w=9.6u l=0.13u ng=1
XCb5N1 N1 SW5N1 cap_cmim w=6.8u l=55.22u
XMs5N1 SW5N1 B5 VSS VSS sg13_lv_nmos w=289.28u l=0.13u ng=64
XMg5N1 UP5N1 B5 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=2
XMc5N1 UP5N1 IB SW5N1 VSS sg13_lv_nmos w=19.2u l=0.13u ng=2

XCb0P2 P2 SW0P2 cap_cmim w=1.7u l=7.81u
XMs0P2 SW0P2 B0 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=2
XMg0P2 UP0P2 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc0P2 UP0P2 IB SW0P2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCb1P2 P2 SW1P2 cap_cmim w=1.7u l=15.07u
XMs1P2 SW1P2 B1 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=4
XMg1P2 UP1P2 B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc1P2 UP1P2 IB SW1P2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XCb2P2 P2 SW2P2 cap_cmim w=3.4u l=14.48u
XMs2P2 SW2P2 B2 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=8
XMg2P2 UP2P2 B2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc2P2 UP2P2 IB SW2P2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XCb3P2 P2 SW3P2 cap_cmim w=3.4u l=28.27u
XMs3P2 SW3P2 B3 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=16
XMg3P2 UP3P2 B3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMc3P2 UP3P2 IB SW3P2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XCb4P2 P2 SW4P2 cap_cmim w=6.8u l=27.99u
XMs4P2 SW4P2 B4 VSS VSS sg13_lv_nmos w=144.64u l=0.13u ng=32
XMg4P2 UP4P2 B4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=1
XMc4P2 UP4P2 IB SW4P2 VSS sg13_lv_nmos w=9.6u l=0.13u ng=1
XCb5P2 P2 SW5P2 cap_cmim w=6.8u l=55.22u
XMs5P2 SW5P2 B5 VSS VSS sg13_lv_nmos w=289.28u l=0.13u ng=64
XMg5P2 UP5P2 B5 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=2
XMc5P2 UP5P2 IB SW5P2 VSS sg13_lv_nmos w=19.2u l=0.13u ng=2

XCb0N2 N2 SW0N2 cap_cmim w=1.7u l=7.81u
XMs0N2 SW0N2 B0 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=2
XMg0N2 UP0N2 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc0N2 UP0N2 IB SW0N2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCb1N2 N2 SW1N2 cap_cmim w=1.7u l=15.07u
XMs1N2 SW1N2 B1 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=4
XMg1N2 UP1N2 B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc1N2 UP1N2 IB SW1N2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XCb2N2 N2 SW2N2 cap_cmim w=3.4u l=14.48u
XMs2N2 SW2N2 B2 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=8
XMg2N2 UP2N2 B2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc2N2 UP2N2 IB SW2N2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XCb3N2 N2 SW3N2 cap_cmim w=3.4u l=28.27u
XMs3N2 SW3N2 B3 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=16
XMg3N2 UP3N2 B3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMc3N2 UP3N2 IB SW3N2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XCb4N2 N2 SW4N2 cap_cmim w=6.8u l=27.99u
XMs4N2 SW4N2 B4 VSS VSS sg13_lv_nmos w=144.64u l=0.13u ng=32
XMg4N2 UP4N2 B4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=1
XMc4N2 UP4N2 IB SW4N2 VSS sg13_lv_nmos w=9.6u l=0.13u ng=1
XCb5N2 N2 SW5N2 cap_cmim w=6.8u l=55.22u
XMs5N2 SW5N2 B5 VSS VSS sg13_lv_nmos w=289.28u l=0.13u ng=64
XMg5N2 UP5N2 B5 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=2
XMc5N2 UP5N2 IB SW5N2 VSS sg13_lv_nmos w=19.2u l=0.13u ng=2
.ends vco

