.subckt bindr_bias VIN VSS EN IB_OTA IB_DRV IB_SINK IB_MON

* enable inverter
xinvp ENB EN VIN VIN sg13_hv_pmos w=1u l=0.4u  ; logic only
xinvn ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u  ; logic only

* beta multiplier core
xp1 NB PB VIN VIN sg13_hv_pmos w=8u l=2u ng=2  ; 1:1 pmos mirror, long for supply rejection
xp2 PB PB VIN VIN sg13_hv_pmos w=8u l=2u ng=2  ; as xp1
xn1 NB NB VSS VSS sg13_hv_nmos w=8u l=2u ng=4  ; 4 unit fingers of 2u/2u, about 1 ua each
xn2 PB NB NS VSS sg13_hv_nmos w=32u l=2u ng=16  ; k = 4, about 75 mv across the resistor
xr1 NS r1 VSS rppd w=1e-6 l=12.275e-6  ; core resistor in six segments, 3.85 ua a branch at tt, centres the outputs between slow and fast
xr2 r1 r2 VSS rppd w=1e-6 l=12.275e-6  ; 12.275 um keeps the value of one 75 um resistor, since each segment adds two heads of 35 ohm
xr3 r2 r3 VSS rppd w=1e-6 l=12.275e-6
xr4 r3 r4 VSS rppd w=1e-6 l=12.275e-6
xr5 r4 r5 VSS rppd w=1e-6 l=12.275e-6
xr6 r5 VSS VSS rppd w=1e-6 l=12.275e-6
xrd1 VSS VSS VSS rppd w=1e-6 l=12.275e-6  ; end dummies
xrd2 VSS VSS VSS rppd w=1e-6 l=12.275e-6

* zero state while disabled
xoffn NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u  ; switch only
xoffp PB EN VIN VIN sg13_hv_pmos w=1u l=0.4u  ; switch only

* start-up injector
xsup SENSE ENB VIN VIN sg13_hv_pmos w=0.5u l=50u  ; weak pull-up, about 0.15 ua
xsdn SENSE NB VSS VSS sg13_hv_nmos w=4u l=2u ng=2  ; two unit fingers, beats the pull-up once the core runs
xsoff SENSE ENB VSS VSS sg13_hv_nmos w=1u l=0.45u  ; holds the injector off while disabled
xinj PB SENSE VSS VSS sg13_hv_nmos w=1u l=1u  ; pulls the pmos gates down from the zero state

* output sinks
xota IB_OTA NB VSS VSS sg13_hv_nmos w=8u l=2u ng=4  ; 4 ua, 1:1 with the core
xdrv IB_DRV NB VSS VSS sg13_hv_nmos w=4u l=2u ng=2  ; 2 ua, half the core
xmon IB_MON NB VSS VSS sg13_hv_nmos w=2u l=2u  ; 1 ua, one unit finger, for the vin comparator
xsink1 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20  ; 138 ua in six instances of 20 unit fingers and one of 18, sets the no-load gate pole and the start of the load step with wcs passives
xsink2 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20  ; 20 fingers an instance, as the extraction's merge groups them
xsink3 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20
xsink4 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20
xsink5 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20
xsink6 IB_SINK NB VSS VSS sg13_hv_nmos w=40u l=2u ng=20
xsink7 IB_SINK NB VSS VSS sg13_hv_nmos w=36u l=2u ng=18

.ends bindr_bias
