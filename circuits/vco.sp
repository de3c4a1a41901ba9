.subckt vco VC B5 B4 B3 B2 B1 B0 IB P1 N1 P2 N2 VDD VSS

* bias input
XMib IB IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ diode for the 50 uA input, long for matching

* threshold reference
* Most of the ring's current is vgs/R of a wide nmos in weak inversion, fed from IB.
* A slow corner raises the threshold and so the current, which offsets much of the
* ring's slowdown there. The replica runs at a quarter of IB, deep enough in weak
* inversion that its vgs falls faster when hot than IB's rise lifts it back, so the
* ring slows by about 17 % from -40 to 125 C at tt and the drift tracking steps bands.
XMreplicabias REPLICAFEED IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMreplicaload REPLICAFEED REPLICAFEED VDD VDD sg13_lv_pmos w=16u l=1u ng=4
* Two RC sections low-pass the feed's gate line at about 130 ns, which keeps the bias
* block's noise above the loop bandwidth out of the ring. The line carries no current,
* so no band moves, and the second pole, near 20 ns, settles long before the band search.
XRfeedfilter1 REPLICAFEED FEEDMIDDLE VSS rppd w=1u l=96u b=0 $ about 25 kohm
XCfeedfilter1 VDD FEEDMIDDLE cap_cmim w=36.5u l=36.5u $ about 2 pF, to vdd under a pmos gate
XRfeedfilter2 FEEDMIDDLE FEEDFILTERED VSS rppd w=1u l=96u b=0
XCfeedfilter2 VDD FEEDFILTERED cap_cmim w=36.5u l=36.5u
XMreplicasource REPLICADRAIN FEEDFILTERED VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ quarter of IB, sets the drift, long for its flicker
XMreplica REPLICADRAIN REPLICAGATE VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4 $ weak inversion, the vgs follows the threshold
XMfollow PBIAS REPLICADRAIN REPLICAGATE VSS sg13_lv_nmos w=10u l=0.26u ng=2
XRreplica REPLICAGATE VSS VSS rppd w=1u l=6.4u b=0 $ about 1.7 kohm, set between the slowest band at ff and -40 C and the fastest at ss and 125 C
XMfollowtail PTAIL REPLICADRAIN TAILREF VSS sg13_lv_nmos w=10u l=0.26u ng=2 $ twin of XMfollow
XRreplicatail TAILREF VSS VSS rppd w=1u l=6.4u b=0

* control voltage to current, one path for the diode feeds and one for the tails
* Tail current tunes the ring most at ss and feed current most at ff, so the two
* gains are set apart. K still passes 380 MHz/V at ff and tt when hot.
XMvc PBIAS VC DEGEN VSS sg13_lv_nmos w=8u l=0.5u ng=1 $ narrow, nearly off at VLO at ss
XRvc DEGEN VSS VSS rppd w=1u l=72u b=0 $ about 18.7 kohm, feed gain
XMvctail PTAIL VC DEGENTAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1
XRvctail DEGENTAIL VSS VSS rppd w=1u l=20u b=0 $ about 5.2 kohm, tail gain, so K follows rppd
XMpbias PBIAS PBIAS VDD VDD sg13_lv_pmos w=32u l=0.26u ng=8 $ wide to keep PBIAS high and XMvc saturated at ss
XMptail PTAIL PTAIL VDD VDD sg13_lv_pmos w=128u l=1.04u ng=32 $ long, the flicker of this pair led the ring's phase noise
XMpn NBIAS PTAIL VDD VDD sg13_lv_pmos w=128u l=1.04u ng=32 $ 1x copy for the tails
XMnbias NBIAS NBIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2

* delay cell 1
XMin1a N1 N2 TAIL1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ lmin, the fastest band needs it at ss
XMin1b P1 P2 TAIL1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMtail1 TAIL1 NBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 $ 6x the reference, wide to stay out of triode at ss
XMcross1a N1 P1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 $ negative conductance
XMcross1b P1 N1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XMload1a N1 N1 LOAD1 VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ diode load, gm tuned by its current
XMload1b P1 P1 LOAD1 VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMfeed1 LOAD1 PBIAS VDD VDD sg13_lv_pmos w=128u l=0.26u ng=32 $ 4x the reference into the diode pair

* delay cell 2
XMin2a N2 P1 TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ lmin, the fastest band needs it at ss
XMin2b P2 N1 TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMtail2 TAIL2 NBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 $ 6x the reference, wide to stay out of triode at ss
XMcross2a N2 P2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 $ negative conductance
XMcross2b P2 N2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XMload2a N2 N2 LOAD2 VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ diode load, gm tuned by its current
XMload2b P2 P2 LOAD2 VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMfeed2 LOAD2 PBIAS VDD VDD sg13_lv_pmos w=128u l=0.26u ng=32 $ 4x the reference into the diode pair

* band bank, binary, bit high puts the capacitor in
* The switches scale with the capacitors in 1.13 um fingers, always an even number, and the
* wire estimates on the switch nodes scale with the bit too, so each bit sees the same
* share of off capacitance in series. Unequal shares made the low bits weak and the
* 7 to 8 step 2.6 %.
* A bit that is low clamps its switch drain through a gated pmos and an nmos follower
* whose gate is the ring's input diode. The follower conducts only at the bottom of the
* swing that the capacitor couples onto the drain, so the lowest point of the drain sits
* about a threshold below the diode's gate, 0.33 V at ss and 125 C, and after a band
* change the ring is within 0.1 % of its frequency in about 5 ns at ss and 10 ns at ff and
* 125 C. Left floating, the drain was pumped up through its junction for about a
* microsecond after each band change and the ring sped up by 1.5 MHz at a fixed control.
* Held near VDD by a current limiter, it took 40 ns to settle, and the reverse bias on the
* junction sped up the fastest bands until the first step passed 2.5 %.
XCb0P1 P1 SW0P1 cap_cmim w=1.7u l=1.7u $ 4.3 fF unit, about 2.2 % of the node at code 0, above the 1.14 um minimum
XMs0P1 SW0P1 B0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=2
XMg0P1 UP0P1 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ off while the bit is high, so no current into the on switch
XMc0P1 UP0P1 IB SW0P1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ narrowest, short for a fast clamp; its source adds little to the off branch; scaled with the bit
XCb1P1 P1 SW1P1 cap_cmim w=1.7u l=3.4u
XMs1P1 SW1P1 B1 VSS VSS sg13_lv_nmos w=4.52u l=0.13u ng=4
XMg1P1 UP1P1 B1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMc1P1 UP1P1 IB SW1P1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCb2P1 P1 SW2P1 cap_cmim w=3.4u l=3.4u
XMs2P1 SW2P1 B2 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=8
XMg2P1 UP2P1 B2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMc2P1 UP2P1 IB SW2P1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XCb3P1 P1 SW3P1 cap_cmim w=3.4u l=6.8u
XMs3P1 SW3P1 B3 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=16
XMg3P1 UP3P1 B3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMc3P1 UP3P1 IB SW3P1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XCb4P1 P1 SW4P1 cap_cmim w=6.8u l=6.8u
XMs4P1 SW4P1 B4 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=32
XMg4P1 UP4P1 B4 VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
XMc4P1 UP4P1 IB SW4P1 VSS sg13_lv_nmos w=2.40u l=0.13u ng=1
XCb5P1 P1 SW5P1 cap_cmim w=6.8u l=13.6u
XMs5P1 SW5P1 B5 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=64
XMg5P1 UP5P1 B5 VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=1
XMc5P1 UP5P1 IB SW5P1 VSS sg13_lv_nmos w=4.80u l=0.13u ng=1

XCb0N1 N1 SW0N1 cap_cmim w=1.7u l=1.7u
XMs0N1 SW0N1 B0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=2
XMg0N1 UP0N1 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMc0N1 UP0N1 IB SW0N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCb1N1 N1 SW1N1 cap_cmim w=1.7u l=3.4u
XMs1N1 SW1N1 B1 VSS VSS sg13_lv_nmos w=4.52u l=0.13u ng=4
XMg1N1 UP1N1 B1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMc1N1 UP1N1 IB SW1N1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCb2N1 N1 SW2N1 cap_cmim w=3.4u l=3.4u
XMs2N1 SW2N1 B2 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=8
XMg2N1 UP2N1 B2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMc2N1 UP2N1 IB SW2N1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XCb3N1 N1 SW3N1 cap_cmim w=3.4u l=6.8u
XMs3N1 SW3N1 B3 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=16
XMg3N1 UP3N1 B3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMc3N1 UP3N1 IB SW3N1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XCb4N1 N1 SW4N1 cap_cmim w=6.8u l=6.8u
XMs4N1 SW4N1 B4 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=32
XMg4N1 UP4N1 B4 VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
XMc4N1 UP4N1 IB SW4N1 VSS sg13_lv_nmos w=2.40u l=0.13u ng=1
XCb5N1 N1 SW5N1 cap_cmim w=6.8u l=13.6u
XMs5N1 SW5N1 B5 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=64
XMg5N1 UP5N1 B5 VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=1
XMc5N1 UP5N1 IB SW5N1 VSS sg13_lv_nmos w=4.80u l=0.13u ng=1

XCb0P2 P2 SW0P2 cap_cmim w=1.7u l=1.7u
XMs0P2 SW0P2 B0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=2
XMg0P2 UP0P2 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMc0P2 UP0P2 IB SW0P2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCb1P2 P2 SW1P2 cap_cmim w=1.7u l=3.4u
XMs1P2 SW1P2 B1 VSS VSS sg13_lv_nmos w=4.52u l=0.13u ng=4
XMg1P2 UP1P2 B1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMc1P2 UP1P2 IB SW1P2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCb2P2 P2 SW2P2 cap_cmim w=3.4u l=3.4u
XMs2P2 SW2P2 B2 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=8
XMg2P2 UP2P2 B2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMc2P2 UP2P2 IB SW2P2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XCb3P2 P2 SW3P2 cap_cmim w=3.4u l=6.8u
XMs3P2 SW3P2 B3 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=16
XMg3P2 UP3P2 B3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMc3P2 UP3P2 IB SW3P2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XCb4P2 P2 SW4P2 cap_cmim w=6.8u l=6.8u
XMs4P2 SW4P2 B4 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=32
XMg4P2 UP4P2 B4 VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
XMc4P2 UP4P2 IB SW4P2 VSS sg13_lv_nmos w=2.40u l=0.13u ng=1
XCb5P2 P2 SW5P2 cap_cmim w=6.8u l=13.6u
XMs5P2 SW5P2 B5 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=64
XMg5P2 UP5P2 B5 VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=1
XMc5P2 UP5P2 IB SW5P2 VSS sg13_lv_nmos w=4.80u l=0.13u ng=1

XCb0N2 N2 SW0N2 cap_cmim w=1.7u l=1.7u
XMs0N2 SW0N2 B0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=2
XMg0N2 UP0N2 B0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMc0N2 UP0N2 IB SW0N2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCb1N2 N2 SW1N2 cap_cmim w=1.7u l=3.4u
XMs1N2 SW1N2 B1 VSS VSS sg13_lv_nmos w=4.52u l=0.13u ng=4
XMg1N2 UP1N2 B1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMc1N2 UP1N2 IB SW1N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCb2N2 N2 SW2N2 cap_cmim w=3.4u l=3.4u
XMs2N2 SW2N2 B2 VSS VSS sg13_lv_nmos w=9.04u l=0.13u ng=8
XMg2N2 UP2N2 B2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMc2N2 UP2N2 IB SW2N2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XCb3N2 N2 SW3N2 cap_cmim w=3.4u l=6.8u
XMs3N2 SW3N2 B3 VSS VSS sg13_lv_nmos w=18.08u l=0.13u ng=16
XMg3N2 UP3N2 B3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMc3N2 UP3N2 IB SW3N2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XCb4N2 N2 SW4N2 cap_cmim w=6.8u l=6.8u
XMs4N2 SW4N2 B4 VSS VSS sg13_lv_nmos w=36.16u l=0.13u ng=32
XMg4N2 UP4N2 B4 VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
XMc4N2 UP4N2 IB SW4N2 VSS sg13_lv_nmos w=2.40u l=0.13u ng=1
XCb5N2 N2 SW5N2 cap_cmim w=6.8u l=13.6u
XMs5N2 SW5N2 B5 VSS VSS sg13_lv_nmos w=72.32u l=0.13u ng=64
XMg5N2 UP5N2 B5 VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=1
XMc5N2 UP5N2 IB SW5N2 VSS sg13_lv_nmos w=4.80u l=0.13u ng=1

* wire load
Cw_P1 P1 VSS 20f
Cw_N1 N1 VSS 20f
Cw_P2 P2 VSS 20f
Cw_N2 N2 VSS 20f
Cw_TAIL1 TAIL1 VSS 5f
Cw_TAIL2 TAIL2 VSS 5f
Cw_LOAD1 LOAD1 VSS 5f
Cw_LOAD2 LOAD2 VSS 5f
Cw_PBIAS PBIAS VSS 10f
Cw_NBIAS NBIAS VSS 5f
Cw_DEGEN DEGEN VSS 2f
Cw_DEGENTAIL DEGENTAIL VSS 2f
Cw_PTAIL PTAIL VSS 10f
Cw_TAILREF TAILREF VSS 2f
Cw_REPLICAFEED REPLICAFEED VSS 2f
Cw_FEEDMIDDLE FEEDMIDDLE VSS 5f
Cw_FEEDFILTERED FEEDFILTERED VSS 5f
Cw_REPLICADRAIN REPLICADRAIN VSS 2f
Cw_REPLICAGATE REPLICAGATE VSS 2f
Cw_IB IB VSS 5f
Cw_VC VC VSS 5f
Cw_B0 B0 VSS 5f
Cw_B1 B1 VSS 5f
Cw_B2 B2 VSS 5f
Cw_B3 B3 VSS 5f
Cw_B4 B4 VSS 5f
Cw_B5 B5 VSS 5f
Cw_SW0P1 SW0P1 VSS 0.25f
Cw_SW1P1 SW1P1 VSS 0.5f
Cw_SW2P1 SW2P1 VSS 1f
Cw_SW3P1 SW3P1 VSS 2f
Cw_SW4P1 SW4P1 VSS 4f
Cw_SW5P1 SW5P1 VSS 8f
Cw_SW0N1 SW0N1 VSS 0.25f
Cw_SW1N1 SW1N1 VSS 0.5f
Cw_SW2N1 SW2N1 VSS 1f
Cw_SW3N1 SW3N1 VSS 2f
Cw_SW4N1 SW4N1 VSS 4f
Cw_SW5N1 SW5N1 VSS 8f
Cw_SW0P2 SW0P2 VSS 0.25f
Cw_SW1P2 SW1P2 VSS 0.5f
Cw_SW2P2 SW2P2 VSS 1f
Cw_SW3P2 SW3P2 VSS 2f
Cw_SW4P2 SW4P2 VSS 4f
Cw_SW5P2 SW5P2 VSS 8f
Cw_SW0N2 SW0N2 VSS 0.25f
Cw_SW1N2 SW1N2 VSS 0.5f
Cw_SW2N2 SW2N2 VSS 1f
Cw_SW3N2 SW3N2 VSS 2f
Cw_SW4N2 SW4N2 VSS 4f
Cw_SW5N2 SW5N2 VSS 8f
Cw_UP0P1 UP0P1 VSS 0.1f
Cw_UP1P1 UP1P1 VSS 0.2f
Cw_UP2P1 UP2P1 VSS 0.4f
Cw_UP3P1 UP3P1 VSS 0.8f
Cw_UP4P1 UP4P1 VSS 1.6f
Cw_UP5P1 UP5P1 VSS 3.2f
Cw_UP0N1 UP0N1 VSS 0.1f
Cw_UP1N1 UP1N1 VSS 0.2f
Cw_UP2N1 UP2N1 VSS 0.4f
Cw_UP3N1 UP3N1 VSS 0.8f
Cw_UP4N1 UP4N1 VSS 1.6f
Cw_UP5N1 UP5N1 VSS 3.2f
Cw_UP0P2 UP0P2 VSS 0.1f
Cw_UP1P2 UP1P2 VSS 0.2f
Cw_UP2P2 UP2P2 VSS 0.4f
Cw_UP3P2 UP3P2 VSS 0.8f
Cw_UP4P2 UP4P2 VSS 1.6f
Cw_UP5P2 UP5P2 VSS 3.2f
Cw_UP0N2 UP0N2 VSS 0.1f
Cw_UP1N2 UP1N2 VSS 0.2f
Cw_UP2N2 UP2N2 VSS 0.4f
Cw_UP3N2 UP3N2 VSS 0.8f
Cw_UP4N2 UP4N2 VSS 1.6f
Cw_UP5N2 UP5N2 VSS 3.2f
.ends vco
