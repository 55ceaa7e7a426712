.subckt bindr_ota VIN VSS REF FB OUT CC IB IADAPT EN REL
* enable and release levels
xmenp enb EN VIN VIN sg13_hv_pmos w=1u l=0.45u
xmenn enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xmrlp relb REL VIN VIN sg13_hv_pmos w=1u l=0.45u
xmrln relb REL VSS VSS sg13_hv_nmos w=1u l=0.45u

* soft-start reference
xrss REF refs VSS rppd w=0.5e-6 l=190e-6  ; 100 kohm
xcss refs VSS cap_cmim w=45e-6 l=45e-6  ; 3 pf, 300 ns with the resistor
xmss refs relb VSS VSS sg13_hv_nmos w=2u l=0.45u

* fixed bias from IB
xmpb IB IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xmpt tail IB VIN VIN sg13_hv_pmos w=10u l=1u ng=2  ; 2 ua tail keeps the outer ugf under the cc loop at no load
xmpbn nb IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xmpbc nc IB VIN VIN sg13_hv_pmos w=10u l=1u
xmnb nb nb VSS VSS sg13_hv_nmos w=20u l=3.5u ng=2
xmnc nc nc VSS VSS sg13_hv_nmos w=1u l=2u  ; long diode sets the cascode gate 0.3 v above the sinks' vdsat
xmnbp pc nb VSS VSS sg13_hv_nmos w=10u l=3.5u
xmpc pc pc VIN VIN sg13_hv_pmos w=3u l=1u

* input pair in its own well
xmp1 CC refs tail tail sg13_hv_pmos w=80u l=0.45u ng=8  ; 36 um2, weak inversion
xmp2 fx FB tail tail sg13_hv_pmos w=80u l=0.45u ng=8

* folding sinks
xmn1 CC nb VSS VSS sg13_hv_nmos w=100u l=3.5u ng=10  ; 20 ua, 19 through the cascode, folding pole above the cc loop
xmn2 fx nb VSS VSS sg13_hv_nmos w=100u l=3.5u ng=10

* cascodes
xmn3 pd nc CC VSS sg13_hv_nmos w=20u l=0.5u ng=2
xmn4 OUT nc fx VSS sg13_hv_nmos w=20u l=0.5u ng=2
xmp3 s3 pd VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4  ; vsd_sat 0.15 v at the 85 ua of full load
xmp4 s4 pd VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4
xmp5 pd pc s3 VIN sg13_hv_pmos w=80u l=0.5u ng=8
xmp6 OUT pc s4 VIN sg13_hv_pmos w=80u l=0.5u ng=8

* load-adaptive bias
xmnad IADAPT IADAPT VSS VSS sg13_hv_nmos w=8u l=0.5u
xmna1 CC IADAPT VSS VSS sg13_hv_nmos w=40u l=0.5u ng=2  ; 5 times the sense current, a quarter for the tail and the rest for the cascode
xmna2 fx IADAPT VSS VSS sg13_hv_nmos w=40u l=0.5u ng=2
xmna3 pa IADAPT VSS VSS sg13_hv_nmos w=8u l=0.5u
xmpad pa pa VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xmpta tail pa VIN VIN sg13_hv_pmos w=10u l=1u  ; tail grows by half the sense current, gm1 about 3 times at 5 ma
xmpac nc pa VIN VIN sg13_hv_pmos w=5u l=1u  ; cascode gates follow the adaptive current
xmnac pc IADAPT VSS VSS sg13_hv_nmos w=2u l=0.5u

* off state
xmoff1 IB EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff2 pa EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff3 pc EN VIN VIN sg13_hv_pmos w=2u l=0.45u
xmoff4 nb enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff5 nc enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff6 IADAPT enb VSS VSS sg13_hv_nmos w=2u l=0.45u

* x held at VSS until release
xmxcl OUT relb VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bindr_ota
