.subckt bindr_por VCORE VSS POR_N

* vcore detector, det falls once the thick-oxide pull-down outruns the thin-oxide pull-up
xdetp DET VSS VCORE VCORE sg13_lv_pmos w=0.15u l=10u  ; weak, its low threshold holds det up from about 0.4 v, 0.58 ua once vcore is up (tt)
xdetn DET VCORE VSS VSS sg13_hv_nmos w=0.3u l=2u  ; its high threshold sets the trip, 0.56 to 0.79 v over the corners
xhystn DET VCORE HYST VSS sg13_hv_nmos w=0.3u l=6u  ; adds a third to the pull-down once up, so a dip must go lower to reset
xhysts HYST POR_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; switch only, far stronger than xhystn

* delay, dly rises slowly through a starved pull-up and is emptied while det is high
xdlyp DLY DET VCORE VCORE sg13_lv_pmos w=0.15u l=10u  ; starved, sets the delay with xcdly
xdlyn DLY DET VSS VSS sg13_lv_nmos w=2u l=0.13u  ; empties xcdly in a few ns while det is high, that is with vcore below the trip
xcdly DLY VSS cap_cmim w=10e-6 l=10e-6  ; 150 ff

* output inverters
xinvp DLYB DLY VCORE VCORE sg13_lv_pmos w=1u l=0.13u  ; logic only, twice the nmos for the weaker holes
xinvn DLYB DLY VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic only
xoutp POR_N DLYB VCORE VCORE sg13_lv_pmos w=2u l=0.13u  ; drives the sequencer's clear net
xoutn POR_N DLYB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; as xoutp

.ends bindr_por
