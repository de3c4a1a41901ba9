* current-steering charge pump
* After A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-4:
* a pair steers a copy of IB into the diode of each output mirror or away from it. Between
* pulses each mirror gate rests on a diode that carries a sixteenth of the tail, and the
* output cascode's gate is switched to the rail, so the output is cut off.

.subckt cp UP DN EN IB VC VDD VSS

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
.ends cp
