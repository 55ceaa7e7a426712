.subckt bindr_monitor VIN VCORE VSS VREF IB EN POR_N VIN_OK RST

* vcore power-on reset, det falls once the thick-oxide pull-down outruns the thin-oxide pull-up
xdetp det VSS VCORE VCORE sg13_lv_pmos w=0.15u l=10u  ; weak, its low threshold holds det up from about 0.4 v, 0.58 ua once vcore is up (tt)
xdetn det VCORE VSS VSS sg13_hv_nmos w=0.3u l=2u  ; its high threshold sets the trip, 0.56 to 0.79 v over the corners
xhystn det VCORE hyst VSS sg13_hv_nmos w=0.3u l=6u  ; adds a third to the pull-down once up, so a dip must go lower to reset
xhysts hyst POR_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; switch only, far stronger than xhystn

* reset delay, dly rises slowly through a starved pull-up and is emptied while det is high
xdlyp dly det VCORE VCORE sg13_lv_pmos w=0.15u l=10u  ; starved, sets the delay with xcdly
xdlyn dly det VSS VSS sg13_lv_nmos w=2u l=0.13u  ; empties xcdly in a few ns while det is high, that is with vcore below the trip
xcdly dly VSS cap_cmim w=10e-6 l=10e-6  ; 150 ff

* reset outputs
xinvp dlyb dly VCORE VCORE sg13_lv_pmos w=1u l=0.13u  ; twice the nmos for the weaker holes
xinvn dlyb dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoutp POR_N dlyb VCORE VCORE sg13_lv_pmos w=2u l=0.13u  ; drives the sequencer's clear net
xoutn POR_N dlyb VSS VSS sg13_lv_nmos w=1u l=0.13u

* shifters' reset in the vin domain
* por_n high is vcore itself, so this inverter trips on vcore too, and must trip
* below the reset's own falling trip at every corner: 0.37 to 0.62 v against 0.47 to 0.73 v
xrstp rsts VSS VIN VIN sg13_hv_pmos w=0.5u l=110u  ; about 0.07 ua from vin, needs no bias
xrstn rsts POR_N VSS VSS sg13_hv_nmos w=4u l=0.45u  ; wide and short, trips in weak inversion
xrstc VIN rsts cap_cmim w=4e-6 l=4e-6  ; 24 ff, holds rsts up while vin ramps with vcore at 0 v

* two inverters, so the weak pull-up sees one gate and rst moves in a few ns
xrsbp rstb rsts VIN VIN sg13_hv_pmos w=1u l=0.45u
xrsbn rstb rsts VSS VSS sg13_hv_nmos w=1u l=0.45u
xrsop RST rstb VIN VIN sg13_hv_pmos w=2u l=0.45u
xrson RST rstb VSS VSS sg13_hv_nmos w=1u l=0.45u

* vin divider, 37 rhigh units with the tap 13 above vss
* present shorts the top unit, so the trips are 0.5 v x 37/13 rising and 0.5 v x 36/13 falling
xrtop VIN top VSS rhigh w=1e-6 l=31.5e-6  ; 1 um wide units, 0.2 % on the ratio at one sigma; 31.5 um keeps the tap's impedance, and so the comparator's delay, of 29 units of 40 um
xru1 top u1 VSS rhigh w=1e-6 l=31.5e-6
xru2 u1 u2 VSS rhigh w=1e-6 l=31.5e-6
xru3 u2 u3 VSS rhigh w=1e-6 l=31.5e-6
xru4 u3 u4 VSS rhigh w=1e-6 l=31.5e-6
xru5 u4 u5 VSS rhigh w=1e-6 l=31.5e-6
xru6 u5 u6 VSS rhigh w=1e-6 l=31.5e-6
xru7 u6 u7 VSS rhigh w=1e-6 l=31.5e-6
xru8 u7 u8 VSS rhigh w=1e-6 l=31.5e-6
xru9 u8 u9 VSS rhigh w=1e-6 l=31.5e-6
xru10 u9 u10 VSS rhigh w=1e-6 l=31.5e-6
xru11 u10 u11 VSS rhigh w=1e-6 l=31.5e-6
xru12 u11 u12 VSS rhigh w=1e-6 l=31.5e-6
xru13 u12 u13 VSS rhigh w=1e-6 l=31.5e-6
xru14 u13 u14 VSS rhigh w=1e-6 l=31.5e-6
xru15 u14 u15 VSS rhigh w=1e-6 l=31.5e-6
xru16 u15 u16 VSS rhigh w=1e-6 l=31.5e-6
xru17 u16 u17 VSS rhigh w=1e-6 l=31.5e-6
xru18 u17 u18 VSS rhigh w=1e-6 l=31.5e-6
xru19 u18 u19 VSS rhigh w=1e-6 l=31.5e-6
xru20 u19 u20 VSS rhigh w=1e-6 l=31.5e-6
xru21 u20 u21 VSS rhigh w=1e-6 l=31.5e-6
xru22 u21 u22 VSS rhigh w=1e-6 l=31.5e-6
xru23 u22 tap VSS rhigh w=1e-6 l=31.5e-6
xrl1 tap l1 VSS rhigh w=1e-6 l=31.5e-6
xrl2 l1 l2 VSS rhigh w=1e-6 l=31.5e-6
xrl3 l2 l3 VSS rhigh w=1e-6 l=31.5e-6
xrl4 l3 l4 VSS rhigh w=1e-6 l=31.5e-6
xrl5 l4 l5 VSS rhigh w=1e-6 l=31.5e-6
xrl6 l5 l6 VSS rhigh w=1e-6 l=31.5e-6
xrl7 l6 l7 VSS rhigh w=1e-6 l=31.5e-6
xrl8 l7 l8 VSS rhigh w=1e-6 l=31.5e-6
xrl9 l8 l9 VSS rhigh w=1e-6 l=31.5e-6
xrl10 l9 l10 VSS rhigh w=1e-6 l=31.5e-6
xrl11 l10 l11 VSS rhigh w=1e-6 l=31.5e-6
xrl12 l11 l12 VSS rhigh w=1e-6 l=31.5e-6
xrl13 l12 foot VSS rhigh w=1e-6 l=31.5e-6
xrd1 VSS VSS VSS rhigh w=1e-6 l=31.5e-6
xrd2 VSS VSS VSS rhigh w=1e-6 l=31.5e-6
xmfoot foot EN VSS VSS sg13_hv_nmos w=4u l=0.45u  ; opens the divider in power-down, 0.3 % of the lower leg when on
xmhyst top okb VIN VIN sg13_hv_pmos w=4u l=0.4u  ; shorts the top unit while vin is present, about 6 % of a unit when on

* comparator, pair on the tap and the reference in its own well
* gain is pulled up by a copy of the reference side's current and down by a copy of
* the tap side's, so with the pair out of headroom at low vin nothing lifts it, and it
* reads not present
xmbias IB IB VIN VIN sg13_hv_pmos w=4u l=2u
xmtail tail IB VIN VIN sg13_hv_pmos w=4u l=2u  ; 1 ua, 0.16 v from vin at slow with vin at 1.40 v
xmtap sense tap tail tail sg13_hv_pmos w=10u l=1u  ; 10 um2, 1.4 mv of offset at one sigma, small so the tail settles early
xmref mirror VREF tail tail sg13_hv_pmos w=10u l=1u
xmsd sense sense VSS VSS sg13_hv_nmos w=4u l=4u  ; 16 um2 each, 0.9 mv at the input at one sigma
xmmd mirror mirror VSS VSS sg13_hv_nmos w=4u l=4u
xmdown gain sense VSS VSS sg13_hv_nmos w=4u l=4u
xmcopy lift mirror VSS VSS sg13_hv_nmos w=4u l=4u
xmld lift lift VIN VIN sg13_hv_pmos w=4u l=2u
xmup gain lift VIN VIN sg13_hv_pmos w=4u l=2u
xi1p okb gain VIN VIN sg13_hv_pmos w=1u l=0.45u
xi1n okb gain VSS VSS sg13_hv_nmos w=1u l=0.45u
xi2p ok okb VIN VIN sg13_hv_pmos w=1u l=0.45u
xi2n ok okb VSS VSS sg13_hv_nmos w=1u l=0.45u

* off state
xenp enb EN VIN VIN sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xmoffb IB EN VIN VIN sg13_hv_pmos w=1u l=0.45u
xmoffg gain enb VSS VSS sg13_hv_nmos w=1u l=0.45u

* into vcore, an absent vin leaves the pull-down off and reads as not present
xmcross low ok VSS VSS sg13_hv_nmos w=1u l=0.45u
xmlowp low VSS VCORE VCORE sg13_lv_pmos w=0.15u l=20u  ; about 0.3 ua while vin is present

* vin_ok is a nor of low and the reset's dlyb. low starts at 0 v and its pull-up is weak,
* so an inverter alone drove vin_ok high for about 80 ns while vcore ramped with vin absent.
* below about 0.5 v of vcore every device is in weak inversion and vin_ok follows its
* junctions and overlaps, so the pull-ups are small and the pull-downs large: unloaded it
* stays under 0.4 of vcore at slow, against 0.7 with 2 um over 0.5 um
xokp1 okp low VCORE VCORE sg13_lv_pmos w=0.5u l=0.13u
xokp2 VIN_OK dlyb okp VCORE sg13_lv_pmos w=0.5u l=0.13u
xokn1 VIN_OK low VSS VSS sg13_lv_nmos w=1u l=0.13u
xokn2 VIN_OK dlyb VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends bindr_monitor
