.subckt bindr_ota VIN VSS REF FB OUT CC IB IADAPT EN REL
* enable and release levels
xmenp enb EN VIN VIN sg13_hv_pmos w=1u l=0.45u
xmenn enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xmrlp relb REL VIN VIN sg13_hv_pmos w=1u l=0.45u
xmrln relb REL VSS VSS sg13_hv_nmos w=1u l=0.45u

* soft-start reference
xmsw refsw REL REF VSS sg13_hv_nmos w=4u l=0.45u  ; open until release, so the clamp draws nothing from the shared reference; small, since its channel charge kicks the shared reference at each edge of rel, and 4 kohm at slow is 4 % of the soft start
xrss refsw refs VSS rppd w=0.5e-6 l=190e-6  ; 100 kohm
xcss refs VSS cap_cmim w=51.3e-6 l=51.3e-6  ; 3.9 pf, 390 ns with the resistor: at least 300 ns at ss devices with bcs passives against overshoot, at most 580 ns at slow to settle before pg
xmss refs relb VSS VSS sg13_hv_nmos w=2u l=0.45u

* fixed bias from IB
xmpb IB IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xmpt tail IB VIN VIN sg13_hv_pmos w=10u l=1u ng=2  ; 2 ua tail keeps the outer ugf under the cc loop at no load
xmpbn nb IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xmpbc nc IB VIN VIN sg13_hv_pmos w=10u l=1u
xmnb nb nb VSS VSS sg13_hv_nmos w=24u l=16u ng=2  ; long, in strong inversion, so the sinks add little offset
xmnbb pb nb VSS VSS sg13_hv_nmos w=24u l=16u ng=2
xmpbd pb pb VIN VIN sg13_hv_pmos w=24u l=8u ng=4  ; own diode for the standing bleed, wide enough that pb and the bleed's drain sit near their mirrors' vds, narrow enough that pb settles early in the soft start at slow
xmnc nc nc VSS VSS sg13_hv_nmos w=0.7u l=4u  ; holds cc below the tail at start-up, where fb is still near 0 v

* input pair in its own well
xmp1 CC refs tail tail sg13_hv_pmos w=140u l=1u ng=14  ; 140 um2 in weak inversion, vsg low enough to leave the tail source 0.24 v at slow and 5 ma
xmp2 OUT FB tail tail sg13_hv_pmos w=140u l=1u ng=14  ; 1 um long, since at 5 ma x leaves it 0.2 v of vsd and its gds set the gain

* fixed sinks, long and in strong inversion so that their gm stays under the pair's
xmn1 CC nb VSS VSS sg13_hv_nmos w=78u l=16u ng=6  ; half tail, standing mirror current and the bleed
xmn2 OUT nb VSS VSS sg13_hv_nmos w=18u l=16u ng=2  ; half tail and standing mirror current
xmpbs pd pb VIN VIN sg13_hv_pmos w=60u l=8u ng=8  ; standing bleed keeps the folding pole above the cc loop at light load; 1 % of it is 3.6 mv at the input at fast

* cascode on the cc side only, since x swings down to 0.38 v at fast and no load
xmn3 pd nc CC VSS sg13_hv_nmos w=80u l=0.5u ng=8  ; wide, so the bleed current buys a fast folding node

* signal mirror, small and uncascoded
xmp3 pd pd VIN VIN sg13_hv_pmos w=32u l=1u ng=2  ; 32 um2 against the mirror pole, vsg leaves the cascode 0.1 v at slow
xmp4 OUT pd VIN VIN sg13_hv_pmos w=32u l=1u ng=2  ; its r_o alone loads x from VIN, 3.7 mohm at slow and 5 ma

* load-adaptive bias
xmlim iad IB IADAPT VIN sg13_hv_pmos w=200u l=1u ng=20  ; caps the sense current near ten times IB, so the adaptive bias cannot run away at release
xmnad iad iad VSS VSS sg13_hv_nmos w=8u l=0.5u
xmna3 pa iad VSS VSS sg13_hv_nmos w=8u l=0.5u
xmpad pa pa VIN VIN sg13_hv_pmos w=64u l=1u ng=8
xmngt pt ga VSS VSS sg13_hv_nmos w=30u l=8u ng=2
xmptd pt pt VIN VIN sg13_hv_pmos w=32u l=1u ng=4
xmpta tail pt VIN VIN sg13_hv_pmos w=80u l=1u ng=10  ; tail follows the sinks' gate, so x is never pulled up ahead of its pull-down
xmpac nc pa VIN VIN sg13_hv_pmos w=1u l=8u  ; small lift of the cascode gate with load
xmpga ga pa VIN VIN sg13_hv_pmos w=64u l=1u ng=8
xmnga ga ga VSS VSS sg13_hv_nmos w=60u l=8u ng=4  ; own diode for the adaptive sinks
xmna1 CC ga VSS VSS sg13_hv_nmos w=120u l=8u ng=8  ; half the adaptive tail and the adaptive mirror share, both sides alike
xmna2 OUT ga VSS VSS sg13_hv_nmos w=120u l=8u ng=8

* off state
xmoff1 IB EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff2 pa EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff9 pt EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff4 nb enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff8 pb EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff5 nc enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff6 iad enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff7 ga enb VSS VSS sg13_hv_nmos w=2u l=0.45u

* x held at VSS until release
xmxcl OUT relb VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bindr_ota
