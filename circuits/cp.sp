* current-steering charge pump
* After A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-4:
* a pair steers a copy of IB into the diode of each output mirror or away from it. Between
* pulses each mirror gate rests on a diode that carries a sixteenth of the tail, and the
* output cascode's gate is switched to the rail, so the output is cut off.

.subckt cp UP DN EN IB VC RU RD VDD VSS

* enable gating
XMP10 UPX UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum nand
XMP11 UPX EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN10 UPX UP UPS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair 0.6u
XMN11 UPS EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP20 DNX DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same nand as the up side
XMP21 DNX EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN20 DNX DN DNS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN21 DNS EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP22 DNN DNX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN22 DNN DNX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* up switch drive
* Cross-coupled nand gates keep both switches of the pair on through each change, so the
* tail never starves. UPB takes the enable as well as UP, because with UP high and the
* enable low the pair would otherwise hold whichever state it was left in.
XMP30 UPA UPX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP31 UPA UPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN30 UPA UPX UPE VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair 0.8u
XMN31 UPE UPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP32 UPB UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP33 UPB UPA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN32 UPB UP UPF VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN33 UPF UPA UPG VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP34 UPB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ a low enable holds the up switch off whatever UP is
XMN34 UPG EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ twice the series pair, static while enabled

* dn switch drive
* cross-coupled nor gates keep both pmos switches on through each change
XMP40 DNA DNN DNE VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor pull-up 1u for the series pair
XMP41 DNE DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN40 DNA DNN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN41 DNA DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP42 DNB DNX DNF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP43 DNF DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN42 DNB DNX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN43 DNB DNA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference and tails
XMN50 IB IB VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ long for matching and flicker
XMN51 TU IB VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ up tail, 50 ua
XMN52 PB IB VSS VSS sg13_lv_nmos w=14.6u l=2u ng=2 $ 8.75 % narrower centres the three corners together
XMP50 PB PB VDD VDD sg13_lv_pmos w=32u l=2u ng=4 $ long for matching and flicker
XMP51 TD PB VDD VDD sg13_lv_pmos w=32u l=2u ng=4 $ dn tail, 50 ua

* up steering pair and mirror
XMN60 GU UPA TU VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ steers the tail into the mirror diode
XMN61 VDD UPB TU VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ dumps the tail into the supply
XMP60 YU GU VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 $ short, time constant about 140 ps at ss
XMP61 GU FLATUP YU VDD sg13_lv_pmos w=16u l=0.3u ng=2 $ cascode copy, its gate set by the flat loop
XMP62 XU GU VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 $ output, same size as the diode
XMP63 VC CGU XU VDD sg13_lv_pmos w=16u l=0.3u ng=2 $ wide cascode, low vdsat at vhi
XMP64 WU WU VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 $ rest level, output's density at an eighth
XMN64 WU IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ an eighth of ib, into the hold between pulses
XMP65 GU UPA WU VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ cut off through the pulse

* up cascode gate, at the rail between pulses
XMP66 CGU UPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, only holds the rail
XMP67 CGU UPB VCP VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pass gate to the bias
XMN67 CGU UPA VCP VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate to the bias

* up source node held at its on level between pulses
XMP68 XU UPA HOLDUP VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ off through the pulse

* dn steering pair and mirror
XMP70 GD DNA TD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ steers the tail into the mirror diode
XMP71 VSS DNB TD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ dumps the tail into ground
XMN70 YD GD VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ short, time constant about 150 ps at ss
XMN71 GD FLATDN YD VSS sg13_lv_nmos w=8u l=0.3u ng=1 $ cascode copy, its gate set by the flat loop
XMN72 XD GD VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ output, same size as the diode
XMN73 VC CGD XD VSS sg13_lv_nmos w=8u l=0.3u ng=1 $ wide cascode, low vdsat at vlo
XMN74 WD WD VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ rest level, output's density at an eighth
XMP74 WD PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ an eighth of the dn tail
XMN75 GD DNA WD VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ cut off through the pulse

* dn cascode gate, at ground between pulses
XMN76 CGD DNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum, only holds ground
XMN77 CGD DNB VCN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ pass gate to the bias
XMP77 CGD DNA VCN VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ pass gate to the bias

* dn source node held at its on level between pulses
* With XD near ground the off lv cascode leaked up to 281 nA into VC hot with fast
* NMOS. Held at its on level, the cascode's gate sits about 0.2 V below its source.
XMN78 XD DNA HOLDDN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ off through the pulse

* cascode bias
XMP80 VCN PB VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1 $ one fifth of the reference, 10 ua
XMN80 BN VCN VSS VSS sg13_lv_nmos w=0.45u l=0.5u ng=1 $ triode device sets the main vds
XMN81 VCN VCN BN VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ cascode replica at one fifth
XMN82 VCP IB VSS VSS sg13_lv_nmos w=3.2u l=2u ng=1 $ one fifth of ib, 10 ua
XMP82 BP VCP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 $ triode device sets the main vsd
XMP83 VCP VCP BP VDD sg13_lv_pmos w=1.6u l=0.3u ng=1 $ cascode replica at one fifth
XMCVCP VDD VCP VDD VDD sg13_lv_pmos w=20u l=5u ng=2 $ about 1.3 pf, holds vcp as the cascode gate switches
XMCVCN VSS VCN VSS VSS sg13_lv_nmos w=20u l=5u ng=2 $ about 1.3 pf, holds vcn as the cascode gate switches

* flat output, up side
* The loop sets the diode cascode's gate so that a replica diode's drain sits at the
* source level of a replica output whose drain follows VC. The switched output then
* copies the diode at every VC without its own cascode's gain.
XMN90 REPLICAGU IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ a quarter of ib
XMP90 REPLICAYU REPLICAGU VDD VDD sg13_lv_pmos w=2u l=0.35u ng=1 $ replica diode, pulse density
XMP91 REPLICAGU FLATUP REPLICAYU VDD sg13_lv_pmos w=4u l=0.3u ng=1 $ same scale as the output cascode
XMP92 REPLICAXU REPLICAGU VDD VDD sg13_lv_pmos w=2u l=0.35u ng=1 $ replica output
XMP93 REPLICAVC VCP REPLICAXU VDD sg13_lv_pmos w=4u l=0.3u ng=1
XMP94 HOLDUP REPLICAGU VDD VDD sg13_lv_pmos w=2u l=0.35u ng=1 $ hold level, a third copy
XMP95 VSS VCP HOLDUP VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ four times the density, a little above the on level

* up loop amplifier, nmos pair for inputs near the supply
XMN96 FLATUPTAIL IB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 $ about a sixtieth of ib, slow loop
XMN97 FLATUPA REPLICAYU FLATUPTAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMN98 FLATUPB REPLICAXU FLATUPTAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMP96 FLATUPA FLATUPA VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP97 FLATUPB FLATUPB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP98 FLATUPM FLATUPA VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP99 FLATUP FLATUPB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMN99 FLATUPM FLATUPM VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMN200 FLATUP FLATUPM VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XCFLATUP FLATUP VCP cap_cmim w=26u l=26u $ about 1 pf, so the gate also takes vcp's kicks

* flat output, dn side
XMP210 REPLICAGD PB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 $ a quarter of the dn tail
XMN210 REPLICAYD REPLICAGD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ replica diode, pulse density
XMN211 REPLICAGD FLATDN REPLICAYD VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ same scale as the output cascode
XMN212 REPLICAXD REPLICAGD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ replica output
XMN213 REPLICAVC VCN REPLICAXD VSS sg13_lv_nmos w=2u l=0.3u ng=1
XMN214 HOLDDN REPLICAGD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ hold level, a third copy
XMN215 VDD VCN HOLDDN VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ twice the density, a little below the on level

* dn loop amplifier, pmos pair for inputs near ground
XMP216 FLATDNTAIL PB VDD VDD sg13_lv_pmos w=2u l=8u ng=1 $ about a sixtieth of the dn tail
XMP217 FLATDNA REPLICAYD FLATDNTAIL VDD sg13_lv_pmos w=8u l=1u ng=1
XMP218 FLATDNB REPLICAXD FLATDNTAIL VDD sg13_lv_pmos w=8u l=1u ng=1
XMN216 FLATDNA FLATDNA VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMN217 FLATDNB FLATDNB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMN218 FLATDNM FLATDNA VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMN219 FLATDN FLATDNB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMP219 FLATDNM FLATDNM VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMP220 FLATDN FLATDNM VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XCFLATDN FLATDN VCN cap_cmim w=26u l=26u $ about 1 pf, so the gate also takes vcn's kicks

* copy of VC for the replica drains
* An nmos and a pmos follower drive the copy together, because neither pair alone
* covers 0.3 to 0.7 of the supply at 1.14 V. Only the replicas' difference flows.
XMN221 COPYTAILN IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ an eighth of ib
XMN222 COPYNA VC COPYTAILN VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ small gates, about 20 fF more on VC
XMN223 REPLICAVC REPLICAVC COPYTAILN VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMP221 COPYNA COPYNA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMP222 REPLICAVC COPYNA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMP223 COPYTAILP PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ an eighth of the dn tail
XMP224 COPYPA VC COPYTAILP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMP225 REPLICAVC REPLICAVC COPYTAILP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMN224 COPYPA COPYPA VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMN225 REPLICAVC COPYPA VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XCCOPY REPLICAVC VSS cap_cmim w=18u l=18u $ about 0.5 pf

* up replica at half size
* The replica copies the up side's whole switching path with the enable tied on, so the
* PFD resets whether the pump is enabled or not. Its output charges RQU against a small
* sink, and RU rises once RQU passes the inverter's threshold.
* A minimum-length sink beside it carries about 3 % of the replica's tail at tt and 20 %
* with fast devices at 1.14 V and 125 C, where the mirrors turn on slowest, so the reset
* waits longer there.
XMP110 RPX UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drive as the up side's
XMP111 RPX VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN110 RPX UP RPS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN111 RPS VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP130 RPA RPX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP131 RPA RPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN130 RPA RPX RPE VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN131 RPE RPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP132 RPB UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP133 RPB RPA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN132 RPB UP RPF VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN133 RPF RPA RPG VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP134 RPB VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN134 RPG VDD VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN151 RTU IB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 $ half tail, 25 ua, twice the quarter's node slew
XMN160 RGU RPA RTU VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ half of the main pair
XMN161 VDD RPB RTU VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP160 RYU RGU VDD VDD sg13_lv_pmos w=4u l=0.35u ng=1 $ half mirror, same density
XMP161 RGU FLATUP RYU VDD sg13_lv_pmos w=8u l=0.3u ng=1 $ takes the main diode cascode's gate
XMP162 RXU RGU VDD VDD sg13_lv_pmos w=4u l=0.35u ng=1
XMP163 RQU RCU RXU VDD sg13_lv_pmos w=8u l=0.3u ng=1
XMP164 RWU RWU VDD VDD sg13_lv_pmos w=4u l=0.35u ng=1
XMN164 RWU IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ an eighth of the replica's tail, as the main rest level
XMP165 RGU RPA RWU VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP166 RCU RPA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP167 RCU RPB VCP VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN167 RCU RPA VCP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP172 RXU RPA HOLDUP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ source node held as the main one, half its switch
XMN168 RQU IB VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 $ sink about a tenth of the replica's tail, small gate so its swing barely moves ib
XMN171 RQU IB VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 $ minimum length, its share grows with fast devices when hot
XMP169 RNU RQU VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak pull-up, low threshold
XMN169 RNU RQU VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP170 RU RNU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives both reset stacks
XMN170 RU RNU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* dn replica at half size
XMP120 RMX DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drive as the dn side's
XMP121 RMX VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN120 RMX DN RMS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN121 RMS VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP122 RMN RMX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN122 RMN RMX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP140 RMA RMN RME VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP141 RME RMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN140 RMA RMN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN141 RMA RMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP142 RMB RMX RMF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP143 RMF RMA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN142 RMB RMX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN143 RMB RMA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP151 RTD PB VDD VDD sg13_lv_pmos w=16u l=2u ng=1 $ half tail
XMP180 RGD RMA RTD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ half of the main pair
XMP181 VSS RMB RTD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN180 RYD RGD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ half mirror, same density
XMN181 RGD FLATDN RYD VSS sg13_lv_nmos w=4u l=0.3u ng=1 $ takes the main diode cascode's gate
XMN182 RXD RGD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMN183 RQD RCD RXD VSS sg13_lv_nmos w=4u l=0.3u ng=1
XMN184 RWD RWD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMP184 RWD PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ an eighth of the replica's tail, as the main rest level
XMN185 RGD RMA RWD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN186 RCD RMA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN187 RCD RMB VCN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP187 RCD RMA VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN172 RXD RMA HOLDDN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ source node held as the main one, half its switch
XMP188 RQD PB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ source about a quarter of the replica's tail, small gate so its swing barely moves pb
XMP189 RD RQD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives both reset stacks, high threshold
XMN189 RD RQD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
Cw_UP UP VSS 3f
Cw_DN DN VSS 3f
Cw_EN EN VSS 3f
Cw_IB IB VSS 5f
Cw_VC VC VSS 10f
Cw_UPX UPX VSS 1f
Cw_UPS UPS VSS 1f
Cw_UPG UPG VSS 1f
Cw_DNX DNX VSS 1f
Cw_DNS DNS VSS 1f
Cw_DNN DNN VSS 1f
Cw_UPA UPA VSS 2f
Cw_UPB UPB VSS 2f
Cw_UPE UPE VSS 1f
Cw_UPF UPF VSS 1f
Cw_DNA DNA VSS 2f
Cw_DNB DNB VSS 2f
Cw_DNE DNE VSS 1f
Cw_DNF DNF VSS 1f
Cw_TU TU VSS 2f
Cw_TD TD VSS 2f
Cw_PB PB VSS 3f
Cw_GU GU VSS 3f
Cw_GD GD VSS 3f
Cw_XU XU VSS 2f
Cw_YU YU VSS 1f
Cw_XD XD VSS 2f
Cw_YD YD VSS 1f
Cw_WU WU VSS 1f
Cw_WD WD VSS 1f
Cw_VCP VCP VSS 2f
Cw_VCN VCN VSS 2f
Cw_CGU CGU VSS 2f
Cw_CGD CGD VSS 2f
Cw_BP BP VSS 1f
Cw_BN BN VSS 1f
Cw_HOLDUP HOLDUP VSS 2f
Cw_HOLDDN HOLDDN VSS 2f
Cw_FLATUP FLATUP VSS 3f
Cw_FLATDN FLATDN VSS 3f
Cw_REPLICAGU REPLICAGU VSS 1f
Cw_REPLICAYU REPLICAYU VSS 1f
Cw_REPLICAXU REPLICAXU VSS 1f
Cw_REPLICAGD REPLICAGD VSS 1f
Cw_REPLICAYD REPLICAYD VSS 1f
Cw_REPLICAXD REPLICAXD VSS 1f
Cw_REPLICAVC REPLICAVC VSS 3f
Cw_RPA RPA VSS 2f
Cw_RPB RPB VSS 2f
Cw_RGU RGU VSS 1f
Cw_RXU RXU VSS 1f
Cw_RQU RQU VSS 2f
Cw_RCU RCU VSS 1f
Cw_RMA RMA VSS 2f
Cw_RMB RMB VSS 2f
Cw_RGD RGD VSS 1f
Cw_RXD RXD VSS 1f
Cw_RQD RQD VSS 2f
Cw_RCD RCD VSS 1f
Cw_RU RU VSS 3f
Cw_RD RD VSS 3f
.ends cp
