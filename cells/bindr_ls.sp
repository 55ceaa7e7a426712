.subckt bindr_ls VCORE VIN VSS IN RST OUT OUTB

* input inverter on the core rail
xinvp INB IN VCORE VCORE sg13_lv_pmos w=1u l=0.2u  ; logic only, l above minimum to cut leakage
xinvn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.2u  ; logic only

* latch
xlatcha SETB SET VIN VIN sg13_hv_pmos w=0.5u l=1u  ; weak, w/l 0.5
xlatch SET SETB VIN VIN sg13_hv_pmos w=0.5u l=1u  ; as xlatcha
xpulla SETB IN VSS VSS sg13_hv_nmos w=2u l=0.45u  ; w/l 4.4, nine times the latch pmos
xpull SET INB VSS VSS sg13_hv_nmos w=2u l=0.45u  ; as xpulla

* output inverters
* the weak latch alone took 12 ns at slow to lift the release load (about 130 ff)
xoutp OUT SETB VIN VIN sg13_hv_pmos w=4u l=0.4u  ; drives the driver's release switches
xoutn OUT SETB VSS VSS sg13_hv_nmos w=2u l=0.45u  ; falls in about 3 ns at slow
xoutbp OUTB SET VIN VIN sg13_hv_pmos w=2u l=0.4u  ; light load, outb is spare
xoutbn OUTB SET VSS VSS sg13_hv_nmos w=1u l=0.45u  ; light load

* reset from the supply monitor
xforce SET RST VSS VSS sg13_hv_nmos w=2u l=0.45u  ; resets the latch while rst is high
xforceout OUT RST VSS VSS sg13_hv_nmos w=1u l=0.45u  ; holds out low while vin ramps, before the latch decides

.ends bindr_ls
